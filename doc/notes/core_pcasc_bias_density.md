# Reference branch lost its headroom when MN0 widened

Doubling MN0 and the MN1 units to W = 96 um lowered node A, so MNB (still W = 8 um, gate on A) sank half the current from the pcasc diode. pcasc rose, and the reference unit at 1.62 V sat 65 mV into triode at fast_hot, -40 C. VPTAT's supply change grew to 0.73 mV and VREF's to 2.0 mV (signoff run, extracted core).

MNB is now W = 16 um in two fingers, at MN0's current density again, which restores the earlier pcasc. The same run then gave the unit 28 mV and its cascode 56 mV above Vdsat at the worst points, and a VPTAT supply change of 0.29 mV. The bias device follows the pair's density from here on.
