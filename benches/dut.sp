* bhandclip bench fixture, .included by every bench deck: the DUT as a receiver chip would wire it.
* Parameters the deck sets: band (0 low range, 1 high range), code (0 to 255: CODE[7:4] = C3..C0,
* CODE[3:0] = F3..F0). vdd and iref come from the corner.
.include cells/tank.sp
.include cells/core_routes.sp
.include cells/bhandclip.sp
* (band and code have no default here: each deck sets them)
VDD VDD 0 {vdd}
* the reference current flows into IBIAS
I1 VDD IBIAS {iref}
* EN: the transient starts from the EN-low operating point and raises EN at 1 ns (DR7). ngspice takes
* a source's DC value for the operating point, so EN's DC level comes from EEN: en_ac = 1 (a deck's
* alterparam) gives the EN operating point for .op and .ac, en_ac = 0 the EN-low one.
.param en_ac=0
EEN ENDC 0 VDD 0 {en_ac}
VEN EN ENDC dc 0 pwl(0 0 1n 0 1.05n {vdd})
VBAND BAND 0 {vdd*band}
VC3 C3 0 {vdd*(floor(code/128)-2*floor(code/256))}
VC2 C2 0 {vdd*(floor(code/64)-2*floor(code/128))}
VC1 C1 0 {vdd*(floor(code/32)-2*floor(code/64))}
VC0 C0 0 {vdd*(floor(code/16)-2*floor(code/32))}
VF3 F3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VF2 F2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VF1 F1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VF0 F0 0 {vdd*(code-2*floor(code/2))}
XDUT VDD 0 IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0 LOIP LOIN LOQP LOQN bhandclip
* each LO output loaded by 50 fF
CLIP LOIP 0 50f
CLIN LOIN 0 50f
CLQP LOQP 0 50f
CLQN LOQN 0 50f
* start-up kick: seeded Gaussian current across the tank, 5 uA rms in 10 ps steps, the thermal noise of
* a 100 ohm tank over the 50 GHz that such steps carry (sqrt(4 k 300 K / 100 ohm x 50 GHz) = 5.3 uA);
* trrandom repeats with the run's seed
IKICK xdut.da xdut.db dc 0 trrandom(2 10p 0 5u)
* AC injection into DA alone: its DM and CM parts give v(DA)-v(DB) and v(DA)+v(DB) in one run.
* Zero until a deck alters it.
IACA 0 xdut.da dc 0 ac 0
* current injection at the gm gates for the loop gain (Middlebrook's double injection); zero until altered
IINA 0 xdut.ga dc 0 ac 0
IINB 0 xdut.gb dc 0 ac 0
