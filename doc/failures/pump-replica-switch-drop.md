# Pump replica switch drop

The first steering switches (PMOS 24 um, NMOS 6 um) dropped 110 mV at code 0, because their sources follow vp and lose overdrive to the body effect. The replica switches ran at a different current density, so the replica sink saw 70 mV less drain voltage than the real sinks. sg13_lv_nmos at l = 2 um changes its current by about 4 % per 100 mV of drain voltage, and the matching loop therefore set the down current 2.4 % above the up current.

The steering switches were widened to 48 um (PMOS) and 24 um (NMOS), and the replica switches are 1/15 of them, matching the current density at code 5. The worst up and down mismatch at 0.3, 0.6 and 0.9 V is now 1.3 % over codes 0, 5 and 15 at typical (charge_pump_currents, schematic).
