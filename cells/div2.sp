* div2: CML divide-by-two, two D latches in a loop, quadrature outputs at half the clock
* CKP, CKN: differential clock from buffer (DC-coupled, CM about VDD - 0.2 V)
* latch A tracks while CKP is high: data = Q inverted (LOQN, LOQP), out = I (LOIP, LOIN)
* latch B tracks while CKN is high: data = I, out = Q (LOQP, LOQN)
* NB: gate of the oscillator's reference diode (sg13_lv_nmos w=4.3u l=1u, 50 uA)
* EN: CMOS level, high = on; low = no current
.subckt div2 CKP CKN LOIP LOIN LOQP LOQN NB EN VDD VSS

* local bias branch: NB drives one small copy; the two tails sit on the local node NT
XMB0  PB NB VSS VSS   sg13_lv_nmos w=4.3u l=1u ng=1   ; k=1 copy of the reference diode MD (its W and L): 50 uA
XMB0E PD EN PB VSS    sg13_lv_nmos w=4u l=0.13u ng=1  ; EN switch on the copy's drain: the copy's channel barely changes at EN
XP0   PD PD VDD VDD   sg13_lv_pmos w=4u l=0.5u ng=1   ; PMOS diode, 50 uA
XP1   NT PD VDD VDD   sg13_lv_pmos w=16u l=0.5u ng=4  ; x4: 200 uA into the local diode; NT within 1.2% 4 ns after EN (typ)
XMD   NT NT VSS VSS   sg13_lv_nmos w=12u l=0.5u ng=2  ; local diode, 200 uA; same L as the tails for the ratio

* latch A
XRAP  VDD LOIP VSS   rppd w=2u l=2.0u b=0               ; 280 ohm: 0.56 V steered swing per side, LO CM about VDD - 0.3 V
XRAN  VDD LOIN VSS   rppd w=2u l=2.0u b=0               ; matched to XRAP
XMA1  LOIN LOQN XA1 VSS sg13_lv_nmos w=24u l=0.13u ng=6 ; track pair: wide, so XA1 sits high enough that the off clock device turns off (fast_hot)
XMA2  LOIP LOQP XA1 VSS sg13_lv_nmos w=24u l=0.13u ng=6 ; matched to XMA1
XMA3  LOIN LOIP XA2 VSS sg13_lv_nmos w=32u l=0.13u ng=8 ; hold pair: 12u with 250 ohm stayed metastable at typ; 32u regenerates
XMA4  LOIP LOIN XA2 VSS sg13_lv_nmos w=32u l=0.13u ng=8 ; matched to XMA3
XMA5  XA1 CKP TA VSS sg13_lv_nmos w=32u l=0.13u ng=8    ; clock pair: wide for a small overdrive; divides from 0.55 V pp of sine clock at 3.47 GHz, fast_hot
XMA6  XA2 CKN TA VSS sg13_lv_nmos w=32u l=0.13u ng=8    ; matched to XMA5
XMAE  TA EN CTA VSS  sg13_lv_nmos w=80u l=0.13u ng=16   ; EN switch: 40u dropped 20 mV in a first run, 80u halves it
XMAT  CTA NT VSS VSS sg13_lv_nmos w=120u l=0.5u ng=12   ; 10 x XMD: 2 mA

* latch B
XRBP  VDD LOQP VSS   rppd w=2u l=2.0u b=0               ; as XRAP
XRBN  VDD LOQN VSS   rppd w=2u l=2.0u b=0               ; as XRAP
XMB1  LOQN LOIP XB1 VSS sg13_lv_nmos w=24u l=0.13u ng=6 ; as XMA1
XMB2  LOQP LOIN XB1 VSS sg13_lv_nmos w=24u l=0.13u ng=6 ; as XMA1
XMB3  LOQN LOQP XB2 VSS sg13_lv_nmos w=32u l=0.13u ng=8 ; as XMA3
XMB4  LOQP LOQN XB2 VSS sg13_lv_nmos w=32u l=0.13u ng=8 ; as XMA3
XMB5  XB1 CKN TB VSS sg13_lv_nmos w=32u l=0.13u ng=8    ; as XMA5
XMB6  XB2 CKP TB VSS sg13_lv_nmos w=32u l=0.13u ng=8    ; as XMA5
XMBE  TB EN CTB VSS  sg13_lv_nmos w=80u l=0.13u ng=16   ; as XMAE
XMBT  CTB NT VSS VSS sg13_lv_nmos w=120u l=0.5u ng=12   ; as XMAT

.ends div2
