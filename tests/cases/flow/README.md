# Inputs of the flow bench's reader tests

`run/` holds excerpts of the reports and the route's log of a run of `flow/run.sh` on commit 69e0b67
(the run of "Results" in "The logic's OpenROAD flow"), cut to the lines that `bench/flow.py` reads and
their neighbours; the tools of `$FLOW_HOME` wrote them. `drc_markers.rpt` holds three markers of a
detailed router's DRC report from a route cut short after its first iteration. `test_flow.py` reads
them, and garbles or drops copies of them that must fail.
