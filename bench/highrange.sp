high range, conversion efficiency into a resistor
.param pin_dbm=-9 rload=40e3 range_high=1
* first guess at 25% efficiency
.param vguess={min(1.2, sqrt(0.25 * 1e-3 * 10 ** (pin_dbm / 10) * rload))}
.param vhold=0.85 rhold=1
.param held_periods=150 held_window=50 settle_periods=200 window_periods=100
.control
set rawfile = highrange.raw
.endc
.include bench/rf_steady.inc
.end
