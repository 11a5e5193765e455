supply paths testbench of ldo_analog_rail
* Written by doc/psrr_paths.py for the groups of VIN terminals that it names.
* supplies, load and output capacitor, with a source for each group of VIN terminals
vin VIN 0 dc {vdd} ac 0
vvin_1 VIN_1 0 dc {vdd} ac 0
vvin_2 VIN_2 0 dc {vdd} ac 0
vvin_3 VIN_3 0 dc {vdd} ac 0
vvin_4 VIN_4 0 dc {vdd} ac 0
vquiet VIN_QUIET 0 dc {vdd} ac 0
vref VREF 0 1.2
ibias VIN IBIAS 2u
iload VOUT 0 {iload}
cload VOUT 0 {cload}
iout 0 VOUT dc 0 ac 0

xdut VIN VOUT VOUT VREF IBIAS 0 VIN_1 VIN_2 VIN_3 VIN_4 VIN_QUIET ldo_analog_rail_paths

* start near the solution, as the psrr testbench does
.nodeset v(VOUT)=1.2 v(xdut.vg)=0.97 v(xdut.va)=0.28 v(xdut.vset)=0.34 v(xdut.vcn)=0.93 v(xdut.vbp)=0.75
+ v(xdut.vbn)=0.28 v(IBIAS)=0.6
.options reltol=1e-4
.options klu

.control
set wr_vecnames
set wr_singlescale
* every group driven
alter @vvin_1[acmag] = 1
alter @vvin_2[acmag] = 1
alter @vvin_3[acmag] = 1
alter @vvin_4[acmag] = 1
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata whole.txt v(VOUT) v(xdut.vg) v(xdut.vc)
let cgs_m1 = -@m.xdut.xm1.msky130_fd_pr__pfet_01v8[cgs] + @m.xdut.xm1.msky130_fd_pr__pfet_01v8[cgso]
let cgb_m1 = -@m.xdut.xm1.msky130_fd_pr__pfet_01v8[cgb] + @m.xdut.xm1.msky130_fd_pr__pfet_01v8[cgbo]
print cgs_m1
print cgb_m1
set gate = $&cgs_m1
* group 1 alone
alter @vvin_1[acmag] = 1
alter @vvin_2[acmag] = 0
alter @vvin_3[acmag] = 0
alter @vvin_4[acmag] = 0
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata alone_1.txt v(VOUT) v(xdut.vg) v(xdut.vc)
* group 1 cut
alter @vvin_1[acmag] = 0
alter @vvin_2[acmag] = 1
alter @vvin_3[acmag] = 1
alter @vvin_4[acmag] = 1
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata cut_1.txt v(VOUT) v(xdut.vg) v(xdut.vc)
* group 2 alone
alter @vvin_1[acmag] = 0
alter @vvin_2[acmag] = 1
alter @vvin_3[acmag] = 0
alter @vvin_4[acmag] = 0
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata alone_2.txt v(VOUT) v(xdut.vg) v(xdut.vc)
* group 2 cut
alter @vvin_1[acmag] = 1
alter @vvin_2[acmag] = 0
alter @vvin_3[acmag] = 1
alter @vvin_4[acmag] = 1
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata cut_2.txt v(VOUT) v(xdut.vg) v(xdut.vc)
* group 3 alone
alter @vvin_1[acmag] = 0
alter @vvin_2[acmag] = 0
alter @vvin_3[acmag] = 1
alter @vvin_4[acmag] = 0
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata alone_3.txt v(VOUT) v(xdut.vg) v(xdut.vc)
* group 3 cut
alter @vvin_1[acmag] = 1
alter @vvin_2[acmag] = 1
alter @vvin_3[acmag] = 0
alter @vvin_4[acmag] = 1
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata cut_3.txt v(VOUT) v(xdut.vg) v(xdut.vc)
* group 4 alone
alter @vvin_1[acmag] = 0
alter @vvin_2[acmag] = 0
alter @vvin_3[acmag] = 0
alter @vvin_4[acmag] = 1
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata alone_4.txt v(VOUT) v(xdut.vg) v(xdut.vc)
* group 4 cut
alter @vvin_1[acmag] = 1
alter @vvin_2[acmag] = 1
alter @vvin_3[acmag] = 1
alter @vvin_4[acmag] = 0
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata cut_4.txt v(VOUT) v(xdut.vg) v(xdut.vc)
* Cgs of M1 cut
alter @c.xdut.ccutvin[capacitance] = -$gate
alter @c.xdut.ccutquiet[capacitance] = $gate
alter @vvin_1[acmag] = 1
alter @vvin_2[acmag] = 1
alter @vvin_3[acmag] = 1
alter @vvin_4[acmag] = 1
alter @iout[acmag] = 0
ac dec 2 10k 1meg
wrdata cut_cgs.txt v(VOUT) v(xdut.vg) v(xdut.vc)
alter @c.xdut.ccutvin[capacitance] = 1e-21
alter @c.xdut.ccutquiet[capacitance] = 1e-21
* output impedance, VIN quiet
alter @vvin_1[acmag] = 0
alter @vvin_2[acmag] = 0
alter @vvin_3[acmag] = 0
alter @vvin_4[acmag] = 0
alter @iout[acmag] = 1
ac dec 2 10k 1meg
wrdata impedance.txt v(VOUT) v(xdut.vg) v(xdut.vc)
.endc
.end
