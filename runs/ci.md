# CI run time

`.ci/run` on a clean clone with an empty HOME, on this machine's eight cores, timed by `/usr/bin/time -v`.
The aim is 30 minutes of wall time and at most 200 CPU-minutes (240 on a machine with fewer cores).

| commit | verdict | wall | CPU (user + system) | rows | faults |
|---|---|---|---|---|---|
| de60dfd | `SIGNOFF OPEN` | 2047 s (34.1 min) | 186 min (11050 + 123 s) | 1185 s | 842 s |
| e6db793 | `SIGNOFF FAIL` | 2038 s (34.0 min) | 216 min (12833 + 153 s) | 1325 s | 690 s |
| 64e0f9a | `SIGNOFF OPEN` | 2221 s (37.0 min) | 232 min (13724 + 172 s) | 1358 s | 831 s |
| 6c7e834 | `SIGNOFF OPEN` | 1945 s (32.4 min) | 206 min (12107 + 226 s) | 1269 s | 643 s |

Commit e6db793 failed on `offset_trimmed` at ss, which was not yet in `signoff/pending` (design
failures, Offset); every other failing row was listed. Commit 64e0f9a has the same code with that row
listed, and every figure the same. Every run misses the 30-minute aim, and the three after de60dfd miss
the 200 CPU-minutes too, though they stay under the 240 that a machine with fewer cores allows. The same
code took 3 minutes and 16 CPU-minutes more on the second run, most of it in the faults (690 s against
831 s): the faulted model at ff starts after others finish, so its place in signoff's queue sets the
faults' time. Commit 6c7e834 changes documents only against c9aff42 and was timed by bash's `time`
rather than `/usr/bin/time -v`.

## Where the time goes on e6db793

- The rows run in about three waves on eight slots: the model at four corners with four lanes, the
  mismatch bench and five more lanes, then the back end at eight conditions. A lane takes 490 to 600 s,
  of which the model's half (block runs and training) is about 175 s and the transistor transient 330 to
  385 s.
- The mismatch bench runs five decks at once inside its one slot, so for about four minutes the machine
  carries some twenty ngspice runs on eight cores, and every run in that window slows down.
- The faults took 690 s. The longest is the model bench with the planted TIA fault at ff (465 s): both
  short lines' operating points at cal = 1 spend about 260 s each. The sweep of cal that follows the
  operating point restarts from no solution, source stepping fails there with gmin stepping off, and
  ngspice falls back to its transient operating point (about 220 s) before the search is run again with
  gmin stepping (40 s). Two ways out were tried by hand on that deck and neither is kept: seeding the
  point from the main line's took 666 s, and separate operating points in place of the sweep fell into
  the same fallback at tt on a good slice (design failures, Benches).
- What this work added: the mismatch bench's real trim DACs (about 70 CPU-seconds a corner), the flip-flop
  deck's moving-input stage (3.4 s a run), the lane's own run of that stage (3 to 6 s) and the front
  end's large-signal pulse (6 to 7 s a model run). The short lines now run at once, which took the faulted
  ff model from 840 to 465 s.
