* power: the whole IP from VDD (iref included), enabled and settled, high range, code 0xFF (row power,
* typ). EN up at 1 ns from the EN-low operating point; average over 40 to 60 ns. The figure is printed
* only if the tank swings (v(DA) peak-to-peak above 0.4 V): a stopped oscillator gives no figure.
* Also lo_div: carrier frequency over the I output's, over 40 to 60 ns (the divider divides: 2).
* Runs: 1 transient of 60 ns, one ngspice thread. Measured cost (signoff run of 2026-12-20): 86 s.
.param band=1 code=255
.include benches/dut.sp
.options method=gear
.control
set num_threads=1
save v(xdut.da) v(xdut.db) v(loip) v(loin) i(vdd) v(vdd)
tran 4p 60n
meas tran idd avg i(vdd) from=40n to=60n
meas tran vsup avg v(vdd) from=40n to=60n
meas tran dmax max v(xdut.da) from=40n to=60n
meas tran dmin min v(xdut.da) from=40n to=60n
let swing = dmax - dmin
let vd = v(xdut.da) - v(xdut.db)
let vlo = v(loip) - v(loin)
meas tran c1 when vd=0 rise=1 from=40n
meas tran c41 when vd=0 rise=41 from=40n
meas tran l1 when vlo=0 rise=1 from=40n
meas tran l11 when vlo=0 rise=11 from=40n
let lo_div = (40 / (c41 - c1)) / (10 / (l11 - l1))
let p = -idd * vsup * 1000
if swing > 0.4
  echo "p_mw = $&p"
  echo "lo_div = $&lo_div"
else
  echo "power: the oscillator does not run (v(DA) swings $&swing V)"
end
.endc
.end
