# Pump current lost after the preset release

The first loop with the 5-bit DAC (loop bench, typical, schematic, pump code 7) ended 0.64 ns off against its 0.5 ns limit. Its error fell by only 0.2 ns a cycle over the first three cycles after the release, where a linear model of the same loop falls by 0.5 ns a cycle.

The pump switched every current group off while preset was asserted, by pulling the source gates to the rails. At the release each group's gates were connected back to vgp and vgn, and the charge they shared moved vgp up by 85 mV and vgn down by 60 mV. The up sources were nearly off for the first pulse, and the matching loop behind vgn took about 100 ns to recover. A pump bench with 2 ns up pulses after a release gave 9 fC in the first cycle and 120 to 211 fC in the next four, against 155 fC once settled.

The groups now stay on through preset. The PFD's preset already holds both flip-flops in reset, so both currents go to idle and vp sees none of them. The same bench now gives 163.5 fC in every cycle from the first, and vgp and vgn move by less than 1 mV. The charge_pump_preset bench holds the PFD outputs idle, as the PFD does in preset, instead of holding up on. The loop at typical then read 0.63 ns, so the release was not the main cause of the slow settling (see the note on the slow-corner feedback edges).
