core_gndq: the Q of the drains' capacitance to ground at 2 f0, the extracted core against its schematic (TR3)
* The core alone: both drains driven together (common mode, 1 V AC each) at fgnd = 8 GHz (2 f0 at
* about 4 GHz), EN high, T held at vt_mean (layout/core_tail.sp), the gm pair off (gates at 0 V, so
* that its channel's output conductance, which is no part of the drains' ground capacitance, stays
* out), the floating and fine bits off, BAND 0 (the low range) and 1. A drain's CM admittance Y = I/V
* is then its capacitance to ground (the ground-referred capacitors, the switched units, the devices'
* junctions and the wiring) with the resistance in its path; Q = Im(Y)/Re(Y), the two drains averaged.
* Two copies of each in one run (layout/core_dut.inc): *_E the core that signoff supplies (its
* extraction with wire resistance under signoff/core.toml), *_S the schematic.
* Figures: c_gnd_lo_pf, c_gnd_hi_pf (extracted, a drain), q_gnd_lo_ext, q_gnd_hi_ext, q_gnd_lo_sch,
* q_gnd_hi_sch, q_gnd_ext (the lesser extracted Q) and q_gnd_ratio (the lesser ratio extracted over
* schematic). Row gnd_q (signoff/core.toml): q_gnd_ratio at least 0.85, bounded as bit_q is; the plan
* has no figure of its own for this Q (architecture, "Layout").
* vdd and iref are the corner's, written by signoff ahead of this deck.
* noopiter: the operating point goes straight to gmin stepping, which the extraction with wire
* resistance needs anyway (the direct attempt fails after its iterations): 9.6 s against 25.6 s for
* layout/core_tail.sp and 110 s against 360 s for layout/core_cm.sp at typ, with the same figures.
.options noopiter
.param vt_mean=0.207
.include layout/core_dut.inc
VDD VDD 0 {vdd}
VHI HI 0 {vdd}
VTM TM 0 {vt_mean}
* pins: VDD EN BAND C3 C2 C1 C0 F3 F2 F1 F0 DA DB GA GB T
VDA_lo_e DA_lo_e 0 dc {vdd} ac 1
VDB_lo_e DB_lo_e 0 dc {vdd} ac 1
Xlo_e VDD HI 0 HI HI HI HI HI HI HI HI DA_lo_e DB_lo_e 0 0 TM dut_ext
VDA_hi_e DA_hi_e 0 dc {vdd} ac 1
VDB_hi_e DB_hi_e 0 dc {vdd} ac 1
Xhi_e VDD HI HI HI HI HI HI HI HI HI HI DA_hi_e DB_hi_e 0 0 TM dut_ext
VDA_lo_s DA_lo_s 0 dc {vdd} ac 1
VDB_lo_s DB_lo_s 0 dc {vdd} ac 1
Xlo_s VDD HI 0 HI HI HI HI HI HI HI HI DA_lo_s DB_lo_s 0 0 TM dut_sch
VDA_hi_s DA_hi_s 0 dc {vdd} ac 1
VDB_hi_s DB_hi_s 0 dc {vdd} ac 1
Xhi_s VDD HI HI HI HI HI HI HI HI HI HI DA_hi_s DB_hi_s 0 0 TM dut_sch
.control
set num_threads=1
* 8 GHz as fgnd above (a .control line takes no parameter)
ac lin 1 8e9 8e9
let w = 2*pi*real(frequency)
* a drain's admittance: i(v) is the current into the source's + node, so the drain takes -i(v)
let y = -(i(vda_lo_e) + i(vdb_lo_e))/2
let c_gnd_lo_pf = imag(y)/w*1e12
let q_gnd_lo_ext = imag(y)/real(y)
let y = -(i(vda_hi_e) + i(vdb_hi_e))/2
let c_gnd_hi_pf = imag(y)/w*1e12
let q_gnd_hi_ext = imag(y)/real(y)
let y = -(i(vda_lo_s) + i(vdb_lo_s))/2
let c_gnd_lo_sch_pf = imag(y)/w*1e12
let q_gnd_lo_sch = imag(y)/real(y)
let y = -(i(vda_hi_s) + i(vdb_hi_s))/2
let c_gnd_hi_sch_pf = imag(y)/w*1e12
let q_gnd_hi_sch = imag(y)/real(y)
let q_gnd_ext = q_gnd_lo_ext
if q_gnd_hi_ext < q_gnd_lo_ext
  let q_gnd_ext = q_gnd_hi_ext
end
let q_gnd_ratio = q_gnd_lo_ext/q_gnd_lo_sch
if q_gnd_hi_ext/q_gnd_hi_sch < q_gnd_ratio
  let q_gnd_ratio = q_gnd_hi_ext/q_gnd_hi_sch
end
print c_gnd_lo_pf c_gnd_hi_pf c_gnd_lo_sch_pf c_gnd_hi_sch_pf
print q_gnd_lo_ext q_gnd_hi_ext q_gnd_lo_sch q_gnd_hi_sch
print q_gnd_ext q_gnd_ratio
.endc
.end
