Wake-up bands read from stale vectors
=====================================

The wake-up bench saved the device currents once. After the reset between its
two transients ngspice dropped the save list, so the second run's current
bands were computed from the operating point and never crossed.

The save list is now read in again after every reset.
