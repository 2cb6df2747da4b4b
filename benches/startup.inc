* Power-up and search stops

* Start from zero with the rails ramping, then stop before the first trial and at each decision.
.csparam run_time_cs = {run_time}
.control
set num_threads=1
stop when time = 2u
stop when time = 3u
stop when time = 4u
stop when time = 5u
stop when time = 6u
stop when time = 7u
stop when time = 8u
tran 1n $&run_time_cs uic
.endc
