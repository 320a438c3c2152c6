# layout: mirror dummies shorted to the gate bar

The first DRC run of ota2 reported 126 metal1 spacing errors at the ends of the PMOS mirror
rows. The dummies there have no bottom gate contact, so the ibias2 bar can pass under them,
and the script had placed them from the bounding box of their cell after loading it on its own.
For a device with one gate contact that box came out 0.18 um taller than the placed instance,
so each dummy sat 0.18 um low and its tied metal1 overlapped the bar, a short from vdd to
ibias2. Devices are now placed from the bounding box of the instance itself, anchored on the
side that keeps its gate contact, and the bar clears every dummy by 0.2 um.
