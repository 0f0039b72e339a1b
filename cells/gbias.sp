* gbias: gate bias VB of the gm pair, fed to both secondaries' cold ends. Not switched by EN (DR7).
* rppd divider: VB = 0.998 VDD (the plan's window is 0.85 to 1.0 VDD: a high VB serves both start-up
* at slow_cold (DR1) and the drain-gate stress (DR2); at 0.96 VDD the stress bench read VDG 3.34 V at
* fast_cold). About 100 uA at 1.2 V, within the 0.1 mA budget.
* Noise: VB pushes the frequency by -201 MHz/V (typ) and -254 MHz/V (slow_hot) at hi FF, and its noise
* at 1 MHz is the top resistor's thermal noise (the 20 pF decoupling corners near 80 MHz): with the first
* cut's 100 ohm, 1.28 and 1.44 nV/rtHz, -135.6 and -132.6 dBc/Hz against the budget's -134 at
* slow_hot. A 25 ohm top (8 um wide) halves the noise voltage (0.64 and 0.72 nV/rtHz, -141.6 and
* -138.6 dBc/Hz) with the same divider current, moving VB from 0.991 to 0.998 VDD.
.subckt gbias VB VDD VSS
* top: about 25 ohm with its heads (8 um wide): VB = 0.998 VDD at typ (design run, op: 1.1974 V)
XRT VDD VBD VSS rppd w=8u l=0.5u b=0
* bottom: 11.5 kohm (0.5 um wide), sets the divider current
XRB VBD VSS VSS rppd w=0.5u l=22u b=0
* decoupling: 20 pF of cap_cmim (15 units of 30 um) holds VB quiet against the gates' common-mode current
XCB VBD VSS cap_cmim w=30u l=30u m=15
* common-mode damping: the two secondaries' cold ends meet at VB and reach the decoupling through about
* 100 ohm of rppd (6 x 2 um; no DC current, the gates draw none). Their DM currents cancel at the joint,
* so only the gate side's CM sees it. 20 ohm of rsil held the upper CM mode's loop gain under 1 on the
* drawn core (design failures 87). With the drain split (RV7) it also sets where the lowest CM peak
* sits at fast_cold, where the gm pair's CM loop is strongest: hi 00 at fast_cold, AC root 9.09 GHz at
* 30 ohm, 8.41 at 60, 8.23 at 100, while slow_hot moves under 1% (design failures 95). rppd, not rsil:
* a 60 ohm rsil (2 x 15.8 um) left the EN-low operating point unsolved at slow_cold.
* Noise: its thermal noise adds to the top resistor's on VB. Design runs at slow_hot, hi FF, the drain
* split's cells: .noise of v(VB) at the EN operating point, 1 MHz: 1.625 nV/rtHz (this resistor 1.456, the
* top 0.720); pushing +242 MHz/V (VB offset +-20 mV in series here, two 45 ns transients at 4 ps,
* carrier 4.3193 and 4.3093 GHz over 25 to 45 ns): -131.1 dBc/Hz at 1 MHz, -131.8 normalised to 4 GHz,
* within the plan's -130 (design failures 95).
XRS VBD VB VSS rppd w=6u l=2u b=0
.ends gbias
