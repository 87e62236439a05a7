whole macro, low range, storage voltage into 1 Mohm at -17 dBm
* the model bench puts the corner's header and cells in front; the search is the low-range bench's
.param pin_dbm=-17 rload=1e6 range_high=0
.param vguess=1.0 vhold=1.0 rhold=1
.param held_periods=150 held_window=50 settle_periods=200 window_periods=100
.control
set rawfile = steady.raw
.endc
.include bench/rf_steady.inc
.end
