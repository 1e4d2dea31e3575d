* headroom twins

* A twin is a kit device whose terminals copy four sensed nets through VCVS,
* so it loads nothing, and its operating point probes stay readable on an
* extracted cell, whose own devices are renumbered. Size it like one part of
* the device it stands for. Under mismatch it draws its own sample, so read
* it at the corners only.
.subckt twin_nmos d g s b w=1u l=1u fingers=1
edrain drain 0 d 0 1
egate gate 0 g 0 1
esource source 0 s 0 1
ebulk bulk 0 b 0 1
xdevice drain gate source bulk sg13_hv_nmos w={w} l={l} ng={fingers} m=1
+ as={0.6u*w} ad={0.6u*w} ps={2*(w+0.6u)} pd={2*(w+0.6u)}
.ends twin_nmos

.subckt twin_pmos d g s b w=1u l=1u fingers=1
edrain drain 0 d 0 1
egate gate 0 g 0 1
esource source 0 s 0 1
ebulk bulk 0 b 0 1
xdevice drain gate source bulk sg13_hv_pmos w={w} l={l} ng={fingers} m=1
+ as={0.6u*w} ad={0.6u*w} ps={2*(w+0.6u)} pd={2*(w+0.6u)}
.ends twin_pmos
