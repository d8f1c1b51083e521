# Ring frequency drifts with a soft vbn

With vbn taken from a single 10 uA unit diode, the ring's start kicked vbn by about 3 mV through the six tails, and vbn took over 60 ns to recover (the tails load it with about 4 pF). The frequency drifted by 2 % over that time, more than a band step, and the measured steps came out between 1.8 % and 4.1 % depending on the corner.

The bias cell now drives vbn from ten unit diodes fed with ten units mirrored from the beta multiplier, with about 1 pF of cap_cmim on vbn. A first try with 3 pF left the band 0 frequency 0.12 % off 30 ns after the start at slow_1p14V_125C. The start moves the tail nodes and so puts a fixed charge on vbn, which recovers with the time constant of the vbn capacitance over the diode stack's transconductance. With 7 pF and about 0.7 mS that time constant is 10 ns, and near 30 ns a smaller capacitor leaves less error, because the faster recovery outweighs the larger first step. With 1 pF the error is 0.06 % at that corner. The beta multiplier keeps its own unit diode on an internal node, so the tails no longer load its loop. This costs about 0.12 mW. The ring testbenches use the real bias cell, and ring_core_bands prints the band 0 frequency error 30 ns after the start kick (settle_pct).
