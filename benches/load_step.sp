load step testbench of ldo_analog_rail
* supplies and output capacitor
vin VIN 0 {vdd}
vref VREF 0 1.2
ibias VIN IBIAS 2u
cload VOUT 0 {cload}

* Rest 2 us at 0.1 mA, ramp to 10 mA in 1 us, hold 5 us, ramp back in 1 us and hold 5 us. The cell settles to
* within 10 uV about 2.5 us after an edge starts at the slowest corner, and the measurement fails on a hold that
* still moves by 0.1 mV over its second half. icecap size sets other ends for a specification with another load
* range.
.param step_low=0.1m step_high=10m
iload VOUT 0 pwl(0 {step_low} 2u {step_low} 3u {step_high} 8u {step_high} 9u {step_low} 14u {step_low})

xdut VIN VOUT VOUT VREF IBIAS 0 ldo_analog_rail

* Start the operating point near its solution, since from zero it takes several hundred gmin steps, and
* tighten reltol, since a start this close otherwise stops up to 1 mV short on VOUT.
.nodeset v(VOUT)=1.2 v(xdut.vg)=0.97 v(xdut.va)=0.28 v(xdut.vset)=0.34 v(xdut.vcn)=0.93 v(xdut.vbp)=0.75
+ v(xdut.vbn)=0.28 v(IBIAS)=0.6
.options reltol=1e-4

* Use Gear integration, because the trapezoidal rule rings on VOUT from step to step with no CLOAD.
* Use KLU, because the default sparse solver takes three to five times as long on the extracted netlist.
* Set trtol to 0.25 from its default of 7, so the truncation error keeps the steps short where VOUT moves after
* an edge and lets them grow in the holds.
.options method=gear klu trtol=0.25

.control
set wr_vecnames
set wr_singlescale

* Let the steps grow to 100 ns. After extraction the excursions then agree with those of 1 ns steps to 0.3 mV at
* ss_hot with either CLOAD, ss_cold with 100 pF and ff_hot with none, while steps held within 10 ns are up to 1.5 mV
* off, because the overshoot with no CLOAD peaks about 1 ns after the falling edge ends.
save v(VOUT) @iload[current]
tran 10n 14u 0 100n
wrdata load_step.txt v(VOUT) @iload[current]
.endc
.end
