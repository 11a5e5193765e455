inner loop gain of ldo_analog_rail, for comparison with the small-signal model
* The netlist given is the cell with a Tian probe vprobe from vrc (+) to VOUT put into the VOUT end of Rc, and
* the current source iprobe on VOUT, both inside the cell. VSNS follows VOUT at DC through a large inductor and is
* held at AC ground by a large capacitor, so the regulation loop is open and the Miller loop alone is probed.
vin VIN 0 {vdd}
vref VREF 0 1.2
ibias VIN IBIAS 2u
iload VOUT 0 {iload}
cload VOUT 0 {cload}
lsns VOUT VSNS 1G
csns VSNS 0 1

xdut VIN VOUT VSNS VREF IBIAS 0 ldo_analog_rail

.nodeset v(VOUT)=1.2 v(xdut.vg)=0.97 v(xdut.va)=0.28 v(xdut.vset)=0.34 v(xdut.vcn)=0.93 v(xdut.vbp)=0.75
+ v(xdut.vbn)=0.28 v(IBIAS)=0.6
.options reltol=1e-4

.control
set wr_vecnames
set wr_singlescale

* voltage injection
ac dec 20 1 10G
wrdata inner_voltage.txt v(VOUT) v(xdut.vrc) i(v.xdut.vprobe)

* current injection
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 20 1 10G
wrdata inner_current.txt v(VOUT) v(xdut.vrc) i(v.xdut.vprobe)
.endc
.end
