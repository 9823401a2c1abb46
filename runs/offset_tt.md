# Offset bench at tt

The log that `python3 bench/offset.py` printed, run as `signoff sim signoff/anolat.toml offset --corner tt` on commit d203f2c (worktree clean), copied here unchanged apart from the run folder's path. 40 latches (20 data, 20 error), each slice a deck of its own, five decks at once, one ngspice thread each, 122-141 clock cycles at 20 GHz a deck; 291 s of ngspice CPU time, 69 s of wall time (70 s for the whole `signoff sim`). Other workers' jobs kept the machine's load average near 14 on its 8 cores during the run, so the CPU time is on a loaded machine (at tt the bench took 380 and 367 s of CPU on commits dcfa4a6 and b124a50, with the load near 29 and 20, the second with these same figures).

```
# offset at tt, vdd 0.7 V, 20 data and 20 error latches, 1 slice a deck, 5 decks at once, time step at most 2p, in ./build/signoff/anolat.sim.offset/spec/offset/tt
# the RTL's trim search (rtl/trim_search.sv) step for step: a probe read once the trim DAC has settled, a far end once the latch takes its state
# deck 0 (units 0-0, seed 1000): 125 clock cycles (6.25 ns); data latch parked 3 cycles, master 260 mV, error fb held for the search at 0.684/0.430 V (p/n); full scale measured by cycle 109, searches done by 42 (data) and 108 (error), trimmed thresholds by 125 and 124; of its 250 decisions, 62 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 1 (units 1-1, seed 1001): 126 clock cycles (6.30 ns); data latch parked 4 cycles, master 231 mV, error fb held for the search at 0.675/0.469 V (p/n); full scale measured by cycle 110, searches done by 42 (data) and 108 (error), trimmed thresholds by 126 and 124; of its 252 decisions, 64 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 2 (units 2-2, seed 1002): 124 clock cycles (6.20 ns); data latch parked 3 cycles, master -251 mV, error fb held for the search at 0.457/0.685 V (p/n); full scale measured by cycle 106, searches done by 39 (data) and 108 (error), trimmed thresholds by 122 and 124; of its 248 decisions, 62 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 3 (units 3-3, seed 1003): 124 clock cycles (6.20 ns); data latch parked 4 cycles, master 226 mV, error fb held for the search at 0.684/0.464 V (p/n); full scale measured by cycle 110, searches done by 42 (data) and 106 (error), trimmed thresholds by 124 and 122; of its 248 decisions, 66 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 4 (units 4-4, seed 1004): 122 clock cycles (6.10 ns); data latch parked 3 cycles, master -236 mV, error fb held for the search at 0.456/0.688 V (p/n); full scale measured by cycle 106, searches done by 39 (data) and 106 (error), trimmed thresholds by 122 and 122; of its 244 decisions, 64 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 5 (units 5-5, seed 1005): 141 clock cycles (7.05 ns); data latch parked 3 cycles, master 297 mV, error fb held for the search at 0.681/0.403 V (p/n); full scale measured by cycle 111, searches done by 42 (data) and 108 (error), trimmed thresholds by 141 and 124; of its 282 decisions, 36 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 6 (units 6-6, seed 1006): 125 clock cycles (6.25 ns); data latch parked 3 cycles, master -181 mV, error fb held for the search at 0.474/0.673 V (p/n); full scale measured by cycle 109, searches done by 42 (data) and 106 (error), trimmed thresholds by 125 and 124; of its 250 decisions, 84 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 7 (units 7-7, seed 1007): 129 clock cycles (6.45 ns); data latch parked 3 cycles, master 314 mV, error fb held for the search at 0.687/0.394 V (p/n); full scale measured by cycle 111, searches done by 42 (data) and 108 (error), trimmed thresholds by 129 and 124; of its 258 decisions, 45 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 8 (units 8-8, seed 1008): 125 clock cycles (6.25 ns); data latch parked 3 cycles, master -222 mV, error fb held for the search at 0.463/0.688 V (p/n); full scale measured by cycle 109, searches done by 42 (data) and 106 (error), trimmed thresholds by 125 and 122; of its 250 decisions, 63 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 9 (units 9-9, seed 1009): 123 clock cycles (6.15 ns); data latch parked 3 cycles, master -188 mV, error fb held for the search at 0.494/0.680 V (p/n); full scale measured by cycle 109, searches done by 42 (data) and 103 (error), trimmed thresholds by 123 and 119; of its 246 decisions, 79 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 10 (units 10-10, seed 1010): 122 clock cycles (6.10 ns); data latch parked 3 cycles, master 124 mV, error fb held for the search at 0.664/0.460 V (p/n); full scale measured by cycle 106, searches done by 39 (data) and 106 (error), trimmed thresholds by 122 and 122; of its 244 decisions, 59 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 11 (units 11-11, seed 1011): 124 clock cycles (6.20 ns); data latch parked 3 cycles, master -266 mV, error fb held for the search at 0.382/0.681 V (p/n); full scale measured by cycle 108, searches done by 39 (data) and 108 (error), trimmed thresholds by 124 and 124; of its 248 decisions, 53 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 12 (units 12-12, seed 1012): 129 clock cycles (6.45 ns); data latch parked 3 cycles, master 321 mV, error fb held for the search at 0.681/0.363 V (p/n); full scale measured by cycle 111, searches done by 42 (data) and 108 (error), trimmed thresholds by 129 and 124; of its 258 decisions, 34 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 13 (units 13-13, seed 1013): 126 clock cycles (6.30 ns); data latch parked 4 cycles, master -237 mV, error fb held for the search at 0.471/0.691 V (p/n); full scale measured by cycle 110, searches done by 42 (data) and 106 (error), trimmed thresholds by 126 and 122; of its 252 decisions, 67 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 14 (units 14-14, seed 1014): 126 clock cycles (6.30 ns); data latch parked 4 cycles, master 202 mV, error fb held for the search at 0.678/0.471 V (p/n); full scale measured by cycle 110, searches done by 42 (data) and 106 (error), trimmed thresholds by 126 and 122; of its 252 decisions, 77 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 15 (units 15-15, seed 1015): 127 clock cycles (6.35 ns); data latch parked 3 cycles, master -291 mV, error fb held for the search at 0.403/0.684 V (p/n); full scale measured by cycle 111, searches done by 42 (data) and 108 (error), trimmed thresholds by 127 and 124; of its 254 decisions, 44 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 16 (units 16-16, seed 1016): 138 clock cycles (6.90 ns); data latch parked 5 cycles, master -255 mV, error fb held for the search at 0.417/0.684 V (p/n); full scale measured by cycle 113, searches done by 42 (data) and 122 (error), trimmed thresholds by 129 and 138; of its 276 decisions, 62 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 17 (units 17-17, seed 1017): 122 clock cycles (6.10 ns); data latch parked 3 cycles, master -245 mV, error fb held for the search at 0.450/0.682 V (p/n); full scale measured by cycle 106, searches done by 39 (data) and 106 (error), trimmed thresholds by 122 and 122; of its 244 decisions, 60 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 18 (units 18-18, seed 1018): 124 clock cycles (6.20 ns); data latch parked 3 cycles, master -265 mV, error fb held for the search at 0.429/0.675 V (p/n); full scale measured by cycle 108, searches done by 39 (data) and 108 (error), trimmed thresholds by 124 and 124; of its 248 decisions, 41 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# deck 19 (units 19-19, seed 1019): 129 clock cycles (6.45 ns); data latch parked 3 cycles, master 312 mV, error fb held for the search at 0.682/0.378 V (p/n); full scale measured by cycle 111, searches done by 42 (data) and 108 (error), trimmed thresholds by 129 and 124; of its 258 decisions, 34 were read before the master reached 150 mV, and at 0 of the others the slave had not yet followed
# latch  untrimmed  memory    +31    -31 code steps    end trimmed  (mV)
# d0          4.25   25.50  61.30  59.99   -2    27 centre   -0.26
# d1        -22.75   25.50  56.34  56.53   11    27 centre    2.31
# d2          7.75   22.50  58.50  59.07   -3    25 centre   -0.07
# d3          0.75   20.50  60.18  59.62    0    27 centre    0.75
# d4        -11.75   23.50  54.50  55.81    5    25 centre    0.69
# d5         -7.75   49.50  75.54  72.73    4    27 centre    8.56
# d6         15.25   19.50  54.82  53.51   -7    27 centre    0.89
# d7          6.75   44.50  69.99  69.81   -3    27 centre   -7.64
# d8         12.25   17.50  51.22  51.41   -4    27 centre    2.69
# d9         -1.75   19.50  49.69  50.62    0    27 centre   -1.25
# d10       -12.75   23.50  56.50  57.44    6    25 centre    3.86
# d11         6.25   31.50  65.00  67.81   -2    25 centre   -3.64
# d12        10.25   51.50  74.52  74.71   -2    27 centre    2.57
# d13       -16.75   17.50  48.98  50.29   10    27 centre    1.51
# d14        -5.75   19.50  50.25  51.57    3    27 centre   -0.51
# d15       -13.25   38.50  72.46  73.77    5    27 centre    2.70
# d16        -8.75   31.50  68.00  69.69    3    27 centre    2.70
# d17         6.25   25.50  59.83  59.64   -3    25 centre   -3.74
# d18         8.25   31.50  69.18  70.50   -3    25 centre   -4.73
# d19        25.75   48.50  74.46  76.52   -9    27 centre    2.60
# e0        -11.25   30.50  55.03  54.46    6    27 centre   -0.61
# e1         -5.75   27.50  54.60  54.78    3    27 centre   -0.77
# e2         -4.25   28.50  58.08  56.39    2    27 centre    1.07
# e3         10.25   25.50  56.79  58.10   -6    27 centre   -1.88
# e4         13.75   24.50  55.30  52.11   -5    27 centre    2.22
# e5        -18.75   49.50  70.82  68.01    7    27 centre    0.60
# e6          9.75   24.50  52.82  52.63   -4    27 centre    1.41
# e7        -15.25   46.50  66.93  72.74    7    27 centre    3.05
# e8         16.25   21.50  40.92  41.48  -10    27 centre    0.63
# e9          5.25   21.50  48.92  49.48   -2    25 centre    1.16
# e10       -23.75   25.50  49.77  49.58   14    27 centre    1.02
# e11       -11.25   38.50  64.51  64.33    6    27 centre    0.41
# e12        10.25   51.50  66.92  68.61   -3    27 centre    2.92
# e13        -7.25   20.50  48.39  50.83    7    27 centre    1.15
# e14        -2.75   19.50  47.42  47.98    1    27 centre    0.35
# e15        -5.25   42.50  69.72  71.03    2    27 centre    2.45
# e16         6.25   37.50  60.65  58.21    1    27 centre    4.73
# e17        11.75   26.50  57.76  58.69   -5    27 centre    0.08
# e18        10.25   35.50  62.06  60.75   -1    27 centre    0.02
# e19        25.75   50.50  68.06  70.88   -8    27 centre   -3.56
# untrimmed thresholds, 5 mV bins from -40 to +40 mV (ends open): 0 0 0 2 3 5 6 3 2 8 7 2 0 2 0 0
# trimmed thresholds, the same bins: 0 0 0 0 0 0 1 11 27 1 0 0 0 0 0 0
trimmed_mv = 8.556
sigma_mv = 12.54
samples = 20
trim_span_mv = 40.92
mean_mv = 0.4125
sigma_data_mv = 12.29
sigma_error_mv = 13.1
trim_span_data_mv = 48.98
trim_span_error_mv = 40.92
trim_lsb_up_mv = 1.925
trim_lsb_down_mv = 1.937
memory_mean_mv = 30.88
memory_max_mv = 51.5
trimmed_sigma_mv = 2.779
end_stops = 0
steps_max = 27
cpu_s = 291.4
# ngspice CPU time 291 s over 20 decks, wall time 69 s
```
