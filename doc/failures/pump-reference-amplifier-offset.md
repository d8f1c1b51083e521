# Pump reference amplifier offset

The first reference amplifier had a PMOS input pair at vdd/3 with an NMOS mirror load. Its output sits at vgp (about 0.73 V) while the load diode sits near 0.3 V, and sg13_lv_nmos has a strong drain-voltage dependence, so the load mirror was unbalanced. The reference node settled 13 mV above its tap at 25 C and 47 mV above at 125 C, which moved Icp up by 7 % at 125 C while R1 rose by 2 %.

The amplifier now has an NMOS input pair at vdd/2 (ladder tap 6) with a PMOS mirror load whose diode sits within a few tens of millivolts of vgp, and the reference resistor has 15 segments instead of 10. The unit current is unchanged, and Icp times R1 now moves by less than 1.5 % from -40 to 125 C at every corner (charge_pump_icp_r1, schematic).
