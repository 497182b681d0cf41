stability reader case
* ------------------------------------------------------------------------------
* sp_tpad.sp  Matched 3 dB T attenuator between two ports
* ------------------------------------------------------------------------------

.option seed=1
.param ratio={sqrt(2)}

* ports
vport1  port1  0      dc 0 ac 1 portnum 1 z0 50
vport2  port2  0      dc 0 ac 1 portnum 2 z0 50

* T attenuator
rleft   port1  mid    {50 * (ratio - 1) / (ratio + 1)}
rright  mid    port2  {50 * (ratio - 1) / (ratio + 1)}
rshunt  mid    0      {100 * ratio / (ratio * ratio - 1)}

.control
set num_threads=1
sp lin 200 0.1e9 20e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
wrdata sp_low.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
