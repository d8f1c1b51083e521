# Pump idle node recovery

When the unit current was raised from 13.3 uA to 22.2 uA (Icp 333 uA at code 5), the charge per pulse fell 4.5 % short of Icp times width at typical. A one-sided pulse steers the down current out of the idle node with no up current to balance it, and the idle buffer could source only about 10 uA because its output devices mirrored the input stage at 1 to 1. An 800 ps one-sided pulse pulled idle down by about 120 mV on its 2 pF, and idle was still 20 mV below vp at the next reference edge. The up source node then had to be recharged when the current was steered back to vp, and that charge was lost from the pulse.

The idle buffer's output devices now mirror at 4 to 1 (16 um PMOS, 8 um NMOS), and the idle capacitor is 48 um square. Idle now recovers within about 10 ns. The gain-code gates were widened to 2 um at the same time, so the up source gates settle faster after a steering edge. The charge error is now -1.1 % at typical, -1.4 % at slow and -0.8 % at fast (charge_pump_currents, schematic). It was -5.8 % at slow before the current was raised. The extra bias raises the static power by about 36 uW.

The 22.2 uA pump and this fix were set back to the 13.3 uA pump while the loop slip was traced (see the note on the first loop's settling), so the pump on main still has the 1 to 1 idle buffer; the fix returns with the larger unit current.
