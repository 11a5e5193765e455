# Performance

## Device tables

You can write this section again with `make lut-benchmark`.

<!-- Begin of the section written by benchmarks/lut_speed.py. Edit the script, not this section. -->

`icecap lut` starts one ngspice a corner, which includes the files of the corner's section of the combined
library once and sweeps every device, length and width in that process. The benchmark below builds the default
tables at the five corners (`icecap lut --force -j 8`) and, in the same run, the same grid the way mosplot
and the gm/ID starter kit sweep, with one ngspice start a device and length that reads the corner through
`.lib` of the combined library. The baseline runs only ngspice, so its time holds no reading of the results, no
checks and no table writing, which the default command's time holds.

| figure | value |
|---|---|
| default command, five corners | 12.7 s at -j 8 |
| one ngspice start a device and length | 25.4 s at 8 at once |
| ratio | 2.00 |
| default command pinned to two cores | 28.1 s at -j 2 |
| one start a device and length pinned to two cores | 85.6 s at 2 at once |
| ratio pinned to two cores | 3.04 |
| peak memory of one corner's ngspice | 119 MB |
| tables on disk, five corners | 79.3 MB |
| largest drain-current difference, baseline against tables | 5.95e-08 |

The targets are a ratio of at least 5 and under 2 minutes for the five corners on two cores. Made by
`make lut-benchmark` at commit 14bb7fb, on this machine (8 cores), on
2026-12-24 10:27 UTC. Wall times on this shared virtual machine vary
from run to run, so compare the ratios rather than single times.

<!-- End of the section written by benchmarks/lut_speed.py. -->

## Time of a CI run on two cores

<!-- Begin of the section written by benchmarks/ci_time.py. Edit the script, not this section. -->

<!-- End of the section written by benchmarks/ci_time.py. -->
