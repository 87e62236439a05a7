rectifier core alone behind the match, storage voltage into 1 Mohm
.param pin_dbm=-17 rload=1e6 range_high=0
.param vguess=1.0 vhold=1.0 rhold=1
.param held_periods=150 held_window=50 settle_periods=200 window_periods=100
.include bench/match.inc

xrect RFP RFN vstore range 0 hakus_rect
* no detector on the core alone, so en reads 0
ren en 0 1

.control
set rawfile = rect.raw
.endc
.include bench/rf_search.inc
.end
