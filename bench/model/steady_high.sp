whole macro, high range, storage voltage into 10 kohm at -3 dBm
* the model bench puts the corner's header and cells in front; the search is the high-range bench's
* below regulation, so the figure follows the rectifier's current
.param pin_dbm=-3 rload=10e3 range_high=1
.param vguess=0.95 vhold=0.95 rhold=1
.param held_periods=150 held_window=50 settle_periods=200 window_periods=100
.control
set rawfile = steady_high.raw
.endc
.include bench/rf_steady.inc
.end
