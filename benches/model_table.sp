model table: RF path with its bias feed under a drive staircase

* drive staircase, its measurement windows, the run time, the pilot and the tolerance, from model.py
.include $RUN/table_drive.inc

* SAR threshold: the specification's 5.5 mA plus half a code step (a step is 1 % of nominal), where R_ref
* puts the comparator's threshold, so the code lands as the calibration would land it
.param iq_target = 5.5275m

.include $ROOT/benches/fine_windows.inc
.include $ROOT/benches/model_rf.inc
.end
