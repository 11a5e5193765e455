line step testbench of ldo_analog_rail
* Rest 2 us at the low end of VIN, ramp to the high end in 1 us, hold 10 us, ramp back in 1 us and hold 10 us. The
* process and temperature come from the corner; the ends of VIN are those of the specification's range, which
* icecap size sets for a specification with another range. After extraction VOUT still drifts by 0.1 mV in the
* second half of a 5 us hold at tt and ff_hot, so the holds are 10 us long.
.param line_low=1.62 line_high=1.98
vin VIN 0 pwl(0 {line_low} 2u {line_low} 3u {line_high} 13u {line_high} 14u {line_low} 24u {line_low})
vref VREF 0 1.2
ibias VIN IBIAS 2u
iload VOUT 0 {iload}
cload VOUT 0 {cload}

xdut VIN VOUT VOUT VREF IBIAS 0 ldo_analog_rail

* Start the operating point near its solution, since from zero it takes several hundred gmin steps, and
* tighten reltol, since a start this close otherwise stops up to 1 mV short on VOUT.
.nodeset v(VOUT)=1.2 v(xdut.vg)=0.97 v(xdut.va)=0.28 v(xdut.vset)=0.34 v(xdut.vcn)=0.93 v(xdut.vbp)=0.75
+ v(xdut.vbn)=0.28 v(IBIAS)=0.6
.options reltol=1e-4

* Use Gear integration, KLU and a trtol of 0.25, as in the load step.
.options method=gear klu trtol=0.25

.control
set wr_vecnames
set wr_singlescale

* Let the steps grow to 100 ns. After extraction the excursions then agree with those of 10 ns steps to 0.12 mV at
* every corner, load and CLOAD of the rows, and with 1 ns steps to 0.14 mV at the worst one, in a quarter of the time.
save v(VIN) v(VOUT)
tran 10n 24u 0 100n
wrdata line_step.txt v(VIN) v(VOUT)
.endc
.end
