# layout: taps too far from the middle rows

With only a ring of taps around each region, Magic's rules reported P-diffusion more than
15 um from an N-tap in the middle of the mirror rows (LU.3) and N-diffusion more than 15 um
from a P-tap in the switch row (LU.2). A rung of taps now crosses every channel inside each
ring, so no device is more than about 6 um from a tap. Where a rung meets the ring its contacts
came 0.13 um from the ring's (licon.2 asks for 0.17 um), so every tap contact now stops 0.4 um
short of the end of its line. Buses with a single stub were also under the 0.24 um2 metal3
minimum area (m3.6) and are now at least 0.8 um long.
