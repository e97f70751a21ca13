# Latch-up distance inside the arrays

The first core layout had tap rings only around the NMOS array and the PMOS block. Magic's full rules then reported LU.2 (n-diffusion more than 15 um from a p-tap) in the middle of the 3 x 3 NMOS array, and LU.3 (p-diffusion more than 15 um from an n-tap) along the 28 um cascodes. The KLayout deck does not check this distance.

We added a p-tap row between every two rows of the NMOS array and an n-tap column between every two columns of the PMOS block, both joined to their ring in local interconnect. Every diffusion is now within about 7 um of a tap.
