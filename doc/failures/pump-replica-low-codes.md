# Pump match lost at the low codes at the slow corner

With the 5-bit DAC (6 to 37 units of 8.2 uA) the replica switches were first scaled to 1/16 of the steering pair, which matches their current density to code 10. At the slow corner the pump's compliance then ended at 0.66 V at code 0 (charge_pump_currents, schematic), because the down current ran 2.6 % above the up current at 0.6 V and 3.7 % above at 0.8 V, past the bench's 3 % limit. The comparator window at that corner reaches 0.80 V, so it lay outside the compliance.

At code 0 the steering switches carry 6 units and drop less than the replica switch carrying one unit at 1/16 of their width. The replica sink therefore sees a lower drain voltage than the real sinks, and the matching loop sets vgn so that the real sinks draw more than the up sources. The l = 2 um sinks change their current by a few percent for 100 mV of drain voltage, and the up sources lose headroom at the top of the window at 1.14 V, which adds to it.

The replica switches are now 1/9 of the steering pair (5.33 um PMOS, 2.67 um NMOS), which matches code 3. The worst mismatch at 0.3, 0.6 and 0.9 V over codes 0, 10 and 31 is 2.0 % at typical, 2.6 % at slow and 2.1 % at fast, and code 31 stays within 1.4 %. The window lies 122 mV or more inside the compliance at every corner.
