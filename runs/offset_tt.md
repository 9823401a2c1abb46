# Offset bench at tt

The log that `python3 bench/offset.py` printed, run as `signoff sim signoff/anolat.toml offset --corner tt` on commit 2c84ec1 (worktree clean), copied here unchanged apart from the run folder's path. 40 latches (20 data, 20 error) in five decks of four slices run at once, one ngspice thread each, 202-222 clock cycles at 20 GHz a deck; 1059 s of ngspice CPU time, 225 s of wall time (227 s for the whole `signoff sim`). The machine's other workers were running at the same time, so the CPU time is on a loaded machine.

```
# offset at tt, vdd 0.7 V, 20 data and 20 error latches in 5 decks, time step at most 2p, in ./build/signoff/anolat.sim.offset/spec/offset/tt
# the RTL's trim search (rtl/trim_search.sv) step for step, one decision a step read once the trim DAC has settled
# deck 0 (units 0-3, seed 1000): 202 clock cycles (10.10 ns); full scale measured by cycle 68, data searches done by 121, error searches by 188, trimmed thresholds by 202; of its 1616 decisions, 201 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 1 (units 4-7, seed 1001): 202 clock cycles (10.10 ns); full scale measured by cycle 68, data searches done by 121, error searches by 188, trimmed thresholds by 202; of its 1616 decisions, 203 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 2 (units 8-11, seed 1002): 222 clock cycles (11.10 ns); full scale measured by cycle 68, data searches done by 121, error searches by 198, trimmed thresholds by 222; of its 1776 decisions, 244 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 3 (units 12-15, seed 1003): 204 clock cycles (10.20 ns); full scale measured by cycle 68, data searches done by 121, error searches by 190, trimmed thresholds by 204; of its 1632 decisions, 233 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 4 (units 16-19, seed 1004): 214 clock cycles (10.70 ns); full scale measured by cycle 68, data searches done by 121, error searches by 198, trimmed thresholds by 214; of its 1712 decisions, 315 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# latch  untrimmed  memory    +31    -31 code steps    end trimmed  (mV)
# d0         13.69   24.38  59.43  59.25   -5    27 centre   -0.12
# d1         13.69   24.38  52.43  52.25   -7    27 centre   -1.36
# d2        -25.69   29.63  67.15  71.83   10    27 centre    1.22
# d3          3.19   45.38  77.90  78.46    0    27 centre    2.94
# d4         -4.69   23.62  52.96  54.28    2    27 centre    0.48
# d5        -12.19   26.62  52.75  53.69    6    27 centre    1.27
# d6          0.19   33.38  67.57  68.14    0    27 centre    0.44
# d7         -6.69   29.62  64.20  65.51    3    27 centre    3.78
# d8         -4.06   22.88  57.95  56.63    2    27 centre    1.93
# d9         -2.19   20.62  56.73  56.17    1    27 centre    0.89
# d10        -7.31   42.37  71.89  74.33    3    27 centre   -1.10
# d11         3.31   23.62  63.96  64.53    0    27 centre    2.56
# d12         1.19   21.38  57.67  57.48    0    27 centre    0.94
# d13         7.81   38.63  62.14  59.33   -4    27 centre   -3.59
# d14       -24.69   29.63  64.15  66.21   10    27 centre    2.25
# d15       -21.31   18.38  48.91  47.97   12    27 centre    0.87
# d16        13.94   16.88  64.44  63.50   -5    27 centre   -1.05
# d17       -31.81   33.38  64.86  66.17   14    27 centre   -1.27
# d18         2.69   36.38  64.81  62.37   -1    27 centre   -0.07
# d19        -1.94   25.12  56.86  56.67    0    27 centre   -1.69
# e0         -6.94   25.12  50.80  50.61    3    27 centre   -2.77
# e1         20.06   25.12  55.29  53.60  -10    27 centre   -0.48
# e2         -5.19   26.62  57.25  56.69    3    27 centre   -1.40
# e3         -2.81   45.38  67.60  72.67    2    27 centre    2.80
# e4         -3.81   21.37  52.92  59.49    2    27 centre    3.35
# e5          3.81   32.62  60.42  59.10   -1    27 centre    1.16
# e6          4.94   34.88  55.49  53.43   -2    27 centre   -2.26
# e7          8.44   31.88  56.72  58.78   -5    27 centre   -1.79
# e8          0.44   25.88  54.28  54.47    0    27 centre    0.69
# e9         15.56   16.12  49.69  49.51  -10    27 centre   -1.66
# e10        -0.81   39.38  70.56  70.75    1    27 centre    3.21
# e11        -1.06   28.88  55.55  52.36    1    27 centre    2.48
# e12         9.31   23.62  48.79  48.98   -6    27 centre   -5.92
# e13       -13.94   37.12  62.45  63.39    6    27 centre   -3.60
# e14        -5.19   32.62  59.14  62.70    4    27 centre    2.69
# e15        -5.56   19.88  43.97  43.79    4    27 centre    4.36
# e16        23.69   24.37  45.83  44.51  -15    27 centre    1.40
# e17        -3.56   31.88  64.09  60.90    2    27 centre    0.32
# e18        -7.44   34.12  59.50  61.19    2    27 centre   -0.35
# e19        -5.44   28.12  54.83  54.64    4    27 centre    6.89
# untrimmed thresholds, 5 mV bins from -40 to +40 mV (ends open): 0 1 1 2 0 2 8 9 8 3 3 1 2 0 0 0
# trimmed thresholds, the same bins: 0 0 0 0 0 0 1 16 22 1 0 0 0 0 0 0
trimmed_mv = 6.887
sigma_mv = 11.83
samples = 20
trim_span_mv = 43.79
mean_mv = -1.459
sigma_data_mv = 13.27
sigma_error_mv = 9.792
trim_span_data_mv = 47.97
trim_span_error_mv = 43.79
trim_lsb_up_mv = 1.898
trim_lsb_down_mv = 1.908
memory_mean_mv = 28.78
memory_max_mv = 45.38
trimmed_sigma_mv = 2.478
end_stops = 0
steps_max = 27
cpu_s = 1059
# ngspice CPU time 1059 s over 5 decks, wall time 225 s
```
