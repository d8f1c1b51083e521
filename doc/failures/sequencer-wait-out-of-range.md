# Wait for the ring never ended on a count out of range

The first form of the wait for the ring ended only on a count in range (56 to 304 in a 64-cycle window) and started another window after any other count. The logic testbench's case with the target below the slowest band runs its ideal oscillator at three times its normal speed, so band 32 gave about 3.1 GHz and a count near 500 in every window. The sequencer stayed in the bias state, and the case failed its checks on cal_fail and on the hold at band 63 (`make logic-tests`, 256 pass, 2 fail). A ring stuck outside the bank's range, for example in a wrong mode, would have hung calibration in the same way without a flag.

A late start spoils one window at most, because the window (1.28 us) is longer than the slowest start on the start-up bench (0.988 us). The wait now sets cal_fail, with preset at the centre tap, on its second count out of range, as well as on the count watchdog. The logic testbench's case runs its oscillator at 1.6 times its normal speed, which keeps band 32 in range (about 1.65 GHz) and band 63 above the target, and it passes.
