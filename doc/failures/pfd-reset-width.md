# PFD reset pulse longer than intended

The reset path of the PFD first had a NAND of the two Q outputs and two kit inverters. The zero-error pulse on up and dn was 412 ps at typical, longer than the 150 to 300 ps that was planned, because the reset path inside sg13g2_dfrbp_1 (RESET_B to the master, through the slave to Q) already takes about five gate delays. The inverters were removed. The pulse is now 379 ps at typical, 531 ps at the slow corner and 278 ps at the fast corner, with no dead zone at 5 ps of phase error. It cannot be shortened further with this flip-flop, so the pump must accept both currents on for up to about 0.55 ns a cycle.
