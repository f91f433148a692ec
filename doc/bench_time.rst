CPU time of the benches
=======================

Written by ``make benchtime`` (gloam/benchtime.py), not by hand: every configuration that CI
runs, on commit 2986389 with 8 cores. The CPU time is
user + sys of each ngspice run, summed over the bench's points, corners, samples and
planted faults; the second table gives all of each configuration's CPU time, the command
benches' Python, Magic, netgen and KLayout included.

======================  ========  ==========================  ======  ========
Configuration           Part      Bench                       Runs    CPU (s)
======================  ========  ==========================  ======  ========
ldo                     rows      softstart                       12      1480
ldo                     rows      startup                         12       801
ldo                     rows      trim                           120       591
ldo                     rows      model                           42       538
ldo                     rows      tsd                              3       498
mismatch                rows      dropout_limit                   20       477
ldo                     rows      line_step_fast                   6       474
crossings               rows      stability                       96       461
ldo                     rows      loadstep                         6       387
mismatch                rows      stability                       80       349
mismatch                rows      tsd_trip                        40       284
ldo                     faults    tsd_hysteresis_sign              3       278
ldo                     rows      enable                           3       237
ldo                     rows      ilim                             3       210
ldo                     rows      tsd_trip                         3       191
ldo                     rows      stability                       36       171
ldo                     rows      model_margin                    66       157
ldo                     faults    bleeder_unit                    66       136
ldo                     rows      reverse                          3       132
mismatch                rows      iq                              40       122
crossings               rows      startup                          4       106
ldo                     rows      linestep                         6        98
ldo                     faults    pass_length                      4        76
ldo                     rows      discharge                        3        39
ldo                     rows      reverse_hold                     3        33
ldo                     rows      trim_open                       15        25
ldo                     rows      noise                            6        19
ldo                     rows      psr                              6        14
ldo_drv                 rows      drv_clamp                        3         8
ldo_ea                  rows      ea_gain                          3         7
ldo                     rows      dropout                          3         5
ldo                     rows      iq                               1         3
ldo_caps                rows      caps_ratio                       3         1
ldo_sense               rows      sense_ratio                      3         0
ldo_buf                 rows      buf_rzc                          3         0
======================  ========  ==========================  ======  ========

==========================  ==================  ========  ========
Configuration               All CPU (min)       Wall (s)  Exit
==========================  ==================  ========  ========
signoff/ldo.toml                         111.3      1911         1
signoff/ldo_ea.toml                        0.4         6         0
signoff/ldo_drv.toml                       0.3         5         0
signoff/ldo_buf.toml                       0.2         5         0
signoff/ldo_sense.toml                     0.3         7         0
signoff/ldo_caps.toml                      0.4         9         0
signoff/crossings.toml                     9.9       126         0
signoff/mismatch.toml                     20.9       188         0
==========================  ==================  ========  ========

All configurations: 143.7 CPU minutes.

ngspice alone: 140.1 CPU minutes in 726 runs.
