# Runs

runs/ holds short reports of the runs that the documents quote, and each report names the command that made it. runs/ci.csv is written by .ci/run, which gives every step of its last run (install, cells, lib, verilog, signoff and pytest) a row with the seconds taken and the count of ngspice runs. The two-core figures that the documents quote come from `taskset -c 0,1 bash .ci/run`.
