# Offset bench at tt, by hand

The log that `python3 bench/offset.py` printed, run as `signoff sim signoff/anolat.toml offset --corner tt` in the bench's development tree with sigvt 34 mV (the value of commit ada2b50), before the bench was merged; copied here unchanged. 40 latches (20 data, 20 error), 271 clock cycles at 20 GHz (13.55 ns), 2970 s of one core.

```
# offset at tt, vdd 0.7 V, 20 data and 20 error latches, in /work/wt/offset/build/signoff/anolat.sim.offset/spec/offset/tt
# the RTL's trim loop: DITHER 8, LIMIT 127, END_STOP 1, HOLD_WORDS 8, TRIM_SAMPLES 16; here one decision left out after each step and one summed; a search that repeats its last 3 updates is finished on the decisions of its period
# 271 clock cycles (13.55 ns) for 40 latches; of their 10840 decisions, 1255 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# latch  untrimmed  memory    +31    -31 code updates replayed    end trimmed  (mV)
# d0          4.50   20.00  47.00  48.50    1      55       37 dither    6.39
# d1         10.00   35.00  61.75  62.38    1      95       67 dither   14.12
# d2         -8.62   26.25  53.50  55.62   -1      71       49 dither  -10.67
# d3        -15.38   21.75  59.25  60.25    3      51       33 dither   -5.64
# d4        -10.62   22.25  54.00  56.75    1      89       63 dither   -9.26
# d5        -13.38   19.75  47.75  49.00    4      52       33 dither   -4.46
# d6        -11.50   32.00  61.62  62.00    0      80       56 dither  -11.13
# d7          2.62   18.25  45.25  44.75    1      55       37 dither    6.96
# d8         -1.00   33.50  77.25  75.25    4      68       46 dither   10.84
# d9         11.50   34.00  59.75  59.75    0      80       56 dither   11.88
# d10         5.88   24.75  51.25  52.63    1      71       49 dither    8.65
# d11       -12.88   16.75  49.25  52.00    4      44       27 dither   -3.65
# d12       -12.50   16.00  49.62  50.75    3      59       39 dither   -4.57
# d13        -9.00   21.00  61.75  62.75    1      57       39 dither   -5.63
# d14        12.62   20.25  62.75  60.75   -3      59       39 dither    7.12
# d15        -0.87   28.75  62.50  61.50   -2      46       30 dither   -9.22
# d16        22.13   31.25  65.75  63.75   -3      99       69 dither    9.58
# d17         0.38   29.75  59.25  62.25    4      68       46 dither    9.90
# d18       -20.88   22.75  59.12  61.50    5      77       51 dither   -6.21
# d19       -11.88   28.75  66.25  65.88    1      65       45 dither   -9.36
# e0        -11.12   21.25  44.38  45.25    2      98       69 dither   -8.89
# e1          8.62   32.25  60.50  50.75  -12     116       80 dither  -13.52
# e2         11.38   29.75  49.00  54.88    0      96       68 dither   10.75
# e3         -7.50   24.00  41.50  40.50   -1     111       79 dither  -10.18
# e4          4.38   23.75  42.25  47.75    3      93       65 dither    6.96
# e5        -14.62   22.25  44.88  45.25    4     108       75 dither   -8.46
# e6        -13.50   30.00  49.75  47.63    7     127       89  limit   -2.52
# e7          9.38   17.75  40.87  47.50   -2      66       45 dither    5.81
# e8         -9.63   35.75  50.75  57.63   13     127       85  limit   15.78
# e9          1.63   35.75  51.25  49.50   -9     127       89  limit  -17.25
# e10        -0.50   24.50  49.25  50.25    7     113       79 dither   10.00
# e11       -14.12   17.25  39.50  40.38    5      77       51 dither   -5.25
# e12       -20.13   14.75  37.63  36.75   15      39       15 dither   -4.42
# e13        13.12   21.25  41.38  43.50   -3     107       75 dither    8.54
# e14         3.50   22.00  47.75  46.75   -7      89       61 dither   -6.18
# e15         2.50   27.50  48.50  47.50    1     127       85  limit    3.81
# e16         7.25   32.00  55.25  52.25    3     125       89 dither   13.72
# e17         2.25   28.00  44.50  48.50    6     114       80 dither   11.24
# e18         3.88   22.75  48.00  46.50    3     109       77 dither    6.90
# e19        18.38   29.75  47.62  46.38   -4     116       81 dither   11.77
# untrimmed thresholds, 5 mV bins from -40 to +40 mV (ends open): 0 0 0 2 1 10 4 3 9 4 5 1 1 0 0 0
# trimmed thresholds, the same bins: 0 0 0 0 1 4 10 5 1 11 7 1 0 0 0 0
trimmed_mv = 17.25
sigma_mv = 11.03
samples = 20
trim_span_mv = 36.75
mean_mv = -1.594
sigma_data_mv = 11.44
sigma_error_mv = 10.73
trim_lsb_up_mv = 1.685
trim_lsb_down_mv = 1.704
memory_mean_mv = 25.38
memory_max_mv = 35.75
trimmed_sigma_mv = 9.4
end_stops = 0
limit_timeouts = 4
updates_max = 127
updates_replayed = 2348
# ngspice CPU time 2970 s, wall time 2988 s
```
