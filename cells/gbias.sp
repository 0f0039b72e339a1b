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
* 20 ohm of rsil (2 um wide; no DC current, the gates draw none). Their DM currents cancel at the joint,
* so only the gate side's CM sees it: on the drawn core the upper CM mode (about 14.5 GHz) read a CM loop
* gain of 1.07 to 1.12 at slow_cold, high range, EN op; 5 ohm 0.58, 20 ohm 0.28, 50 ohm 0.18 (design
* failures 87). Its thermal noise (0.57 nV/rtHz) adds to the top resistor's in VB's pushing.
XRS VBD VB VSS rsil w=2u l=4.4u b=0
.ends gbias
