* gbias: gate bias VB of the gm pair, fed to both secondaries' cold ends. Not switched by EN (DR7).
* rppd divider: VB = 0.99 VDD (the plan's window is 0.85 to 1.0 VDD: a high VB serves both start-up
* at slow_cold (DR1) and the drain-gate stress (DR2); at 0.96 VDD the stress bench read VDG 3.34 V at
* fast_cold). About 95 uA at 1.2 V, under the 0.1 mA budget.
.subckt gbias VB VDD VSS
* top: about 100 ohm with its heads (2 um wide): VB = 0.991 VDD at typ (design run, op)
XRT VDD VB VSS rppd w=2u l=0.5u b=0
* bottom: 11.5 kohm (0.5 um wide), sets the divider current
XRB VB VSS VSS rppd w=0.5u l=22u b=0
* decoupling: 20 pF of cap_cmim holds VB quiet against the gates' common-mode current
XCB VB VSS cap_cmim w=115u l=115u
.ends gbias
