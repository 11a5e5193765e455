# Regulator for the layout generator's tests of passives: single segments and a long chain of the narrowest
# resistor, a 70 um segment taller than every capacitor, 2 um capacitor units and two capacitor rows

[cell]
name = "layout_passives"
ports = ["VIN", "VOUT", "VSNS", "VREF", "IBIAS", "VSS"]

[[device]]
name = "M1"
kind = "pfet_01v8"
pins = {d = "VOUT", g = "vg", s = "VIN", b = "VIN"}
w = 2.0
l = 0.15
nf = 6

[[device]]
name = "M2"
kind = "pfet_01v8"
pins = {d = "va", g = "vset", s = "VSNS", b = "VSNS"}
w = 1.0
l = 0.5
nf = 2

[[device]]
name = "MR"
kind = "pfet_01v8"
pins = {d = "vset", g = "vset", s = "VREF", b = "VREF"}
w = 1.0
l = 0.5
nf = 1

[[device]]
name = "M3"
kind = "nfet_01v8"
pins = {d = "vg", g = "IBIAS", s = "va", b = "VSS"}
w = 1.0
l = 0.5
nf = 1

[[device]]
name = "MB1"
kind = "nfet_01v8"
group = "nmirror"
pins = {d = "IBIAS", g = "IBIAS", s = "VSS", b = "VSS"}
w = 1.0
l = 1.0
nf = 1

[[device]]
name = "MB2"
kind = "nfet_01v8"
group = "nmirror"
pins = {d = "vset", g = "IBIAS", s = "VSS", b = "VSS"}
w = 1.0
l = 1.0
nf = 2

[[device]]
name = "Rc"
kind = "res_xhigh_po"
pins = {p = "VOUT", n = "vc"}
w = 1.41
l = 2.0
series = 2

[[device]]
name = "Cc"
kind = "cap_mim_m3_1"
pins = {top = "vg", bottom = "vc"}
w = 5.0
l = 5.0
parallel = 2

[[device]]
name = "R1"
kind = "res_xhigh_po"
pins = {p = "IBIAS", n = "vx"}
w = 0.35
l = 70
series = 1

[[device]]
name = "R2"
kind = "res_xhigh_po"
pins = {p = "vx", n = "vy"}
w = 0.35
l = 35
series = 20

[[device]]
name = "R3"
kind = "res_xhigh_po"
pins = {p = "vy", n = "VSS"}
w = 0.69
l = 10
series = 3

[[device]]
name = "R4"
kind = "res_xhigh_po"
pins = {p = "VREF", n = "vy"}
w = 0.35
l = 10
series = 1

[[device]]
name = "C1"
kind = "cap_mim_m3_1"
pins = {top = "vx", bottom = "VIN"}
w = 2
l = 2

[[device]]
name = "C2"
kind = "cap_mim_m3_1"
pins = {top = "vy", bottom = "VOUT"}
w = 2
l = 2
parallel = 3

[[device]]
name = "C3"
kind = "cap_mim_m3_1"
pins = {top = "vy", bottom = "VSS"}
w = 30
l = 30
parallel = 4
