* gm_pair: the cross-coupled sg13_hv NMOS pair of the DCO (drawn core).
* M1 and M2 are separate instances so that each carries its own mismatch draw.
* L = 0.6 um: the least length at which the process specification (section 2.4) rates the hv NMOS
*   for VGS up to 3.3 V; the gates swing to about VB + 1.8 V.
* First cut: W = 200 um (m = 20 fingers of 10 um): start-up at slow_cold (DR1) wants a DM loop gain >= 3 at the
*   EN operating point; 160 um (16 fingers) left the loop gain at 0.83 in a first design run, 200 um
*   gave 3.9 at typ (with VB at 0.97 VDD), for a Cgs of about 0.37 pF, which the gate-side budget
*   (DR5) can carry. Each finger is its own instance (m), not one instance of many ng: the hv card's
*   gate resistance is per instance (see the design failures, entries 1 and 2).
.subckt gm_pair DA DB GA GB T VSS
* W = 240 um (m = 24) since the drain split (RV7): its ground-referred C and Lp 0.3028 nH took the DM loop
*   gain at the EN operating point to 2.71 at lo 00, slow_cold, with 20 fingers; 24 give 3.26 (schematic
*   AC). At the EN point the tail device is in triode, so the loop gain rises with the pair's width
*   while the oscillation's amplitude stays set by the tail current. The gates' extra C lowers f0 and
*   leaves the CM root (T is near AC ground in CM), raising the CM ratio about 2.4% (design failures 94).
XM1 DA GA T VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=24
XM2 DB GB T VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=24
.ends gm_pair
