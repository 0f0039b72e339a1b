* power: the whole IP from VDD (iref included), enabled and settled, high range, code 0xFF (row power,
* typ). EN up at 1 ns from the EN-low operating point; average over 40 to 60 ns. The figure is printed
* only if the tank swings (v(DA) peak-to-peak above 0.4 V): a stopped oscillator gives no figure.
* Runs: 1 transient of 60 ns, one ngspice thread.
.param band=1 code=255
.include benches/dut.sp
.options method=gear
.control
set num_threads=1
save v(xdut.da) i(vdd) v(vdd)
tran 4p 60n
meas tran idd avg i(vdd) from=40n to=60n
meas tran vsup avg v(vdd) from=40n to=60n
meas tran dmax max v(xdut.da) from=40n to=60n
meas tran dmin min v(xdut.da) from=40n to=60n
let swing = dmax - dmin
let p = -idd * vsup * 1000
if swing > 0.4
  echo "p_mw = $&p"
else
  echo "power: the oscillator does not run (v(DA) swings $&swing V)"
end
.endc
.end
