# Preset tap lags a change of tap

The preset switch holds vp at a tap of the pump's twenty-segment ladder (24 kOhm in all, 50 uA). The tap's source resistance is 5.0 kOhm at the window's ends and 6.0 kOhm at its centre, and when the tap changes C1 (39 pF) must follow through that resistance and R1 in series. vp then divides the step between the ladder and R1, so vctrl starts about 30 % of the step short and recovers with a time constant of about 0.66 us. After a change from the low tap to the high tap, vctrl is still 25 % of the step short 200 ns later (charge_pump_preset, schematic, typical).

The sequencer's gain counts at the window's two ends assume vctrl sits on the tap. With 0.2 us of settling before a 128-cycle count, the mean error over the count is about 6 % of the step just taken. The low count follows a half step from the centre tap and the high count a full step, and both errors shrink the measured gain, so it reads about 8 % low and the pump code comes out about 8 % high. The ratio of the ladder's resistance to R1 is fixed by rppd, so the error is systematic and moves only with C1's corner.

This is not fixed in the pump. A stiffer ladder costs power in proportion (a fifth of the error needs 250 uA), and a buffer on the tap would have to drive 39 pF. The sequencer can wait about 2 us (three time constants) after each change of tap, which adds about 4 us to the lock budget, or the calibration constant can carry the known shortfall. The choice belongs with the sequencer and its lock-time budget.
