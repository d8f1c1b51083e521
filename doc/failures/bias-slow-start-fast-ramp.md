# Bias starts slowly from a fast supply ramp

With a 100 ns supply ramp the beta multiplier had not started 70 ns after the ramp ended (vbn 0.04 V), because the start-up pullup (0.3/20 um) charged the start node with well under a microamp while the core's own leakage held it down. At slow_1p14V_125C the start node stalled near 0.6 V, because the sense device already sank the pullup's current from a core only partly on. The pullup was shortened to 2 um, which gives a few microamps that the sense device sinks once the core runs. vbn is then within about 10 % of its final value 150 ns after the ramp ends at slow_1p14V_125C and creeps in over the next few hundred nanoseconds, as the start-up branch fades. The ring start-up testbench kicks the ring after that time.
