pSD too close to the gate of devices with one gate contact
==========================================================

The first layout generated every transistor with its gate contact at the
bottom only (topc 0), so that the source and drain stubs could leave upward
past nothing. KLayout reported pSD.i, pSD.i1, pSD.j and pSD.j1 on 53 devices:
without a top contact, the generator places the guard ring's implant 0.22 um
from the end of the gate, and thick-oxide devices need 0.40 um.

Every transistor now has gate contacts at both ends (topc 1, botc 1), which
moves the ring out. The source and drain stubs are drawn 0.1 um outward from
the contact centre to keep 0.25 um of Metal2 from the top gate contact, and
the body tap leaves the ring on a short Metal1 tab at its top left corner.
