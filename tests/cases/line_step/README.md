# Line step at ss_hot

ss_hot_10m_100p.txt is the waveform that ngspice 45 wrote for the line step testbench on the netlist that Magic
extracted from the committed static design of ldo_analog_rail. It is kept as it was written, with the columns time,
v(VIN) and v(VOUT) of wrdata.

| setting | value |
|---|---|
| corner | ss_hot: ss devices, res high, cap high, 125 C |
| VIN | 1.62 V for 2 us, up to 1.98 V in 1 us, held 5 us, back to 1.62 V in 1 us, held 5 us |
| ILOAD | 10 mA |
| CLOAD | 100 pF |
| transient | 14 us in steps of at most 10 ns, Gear, KLU, reltol 1e-4, one thread |

The figures below are read row by row. VOUT before an edge is its value in the last row at rest before VIN
moves, and each excursion runs from that row to the start of the next edge or the end of the run.

| figure | value | where |
|---|---|---|
| overshoot_mv | 29.437 | rising edge, at 2.605 us |
| undershoot_mv | 43.921 | falling edge, at 9.000 us |

VOUT is 1.200341 V before the rising edge and 1.200669 V before the falling edge. The rest and both holds are
flat to the last printed digit over their second half.

The extracted netlist is not kept in the project. If you run the same deck on the same netlist, ngspice 45 writes
this file again byte for byte.
