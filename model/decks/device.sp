state devices: gate sweeps for the slope factor, body at source
@DEVICES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SWEEPS@
.endc
.end
