Design failures
===============

Each failure met while the macro was sized and its benches were written, with its cause and the fix
that was taken. Figures are from schematic simulations at the corner named.

Core
----

Silent noise source resistor
   The noise bench first gave the 50 ohm source resistor ``dtemp={16.85-temper}``. ngspice then
   treats the resistor as behavioural, and its noise vanishes from ``.noise`` with no warning. The
   bench now reads the resistor's temperature after the operating point and sets ``dtemp`` with
   ``alter``, and it prints ``source_temp_k``, the source temperature recovered from the source's
   noise and the transfer, which reads 290 K at every corner.

Fast-charge gate in its dead zone at ss_cold
   With the first transmission gate (1 um NMOS, 2 um PMOS) both halves sit near threshold at
   ss_cold, where the bias is 0.63 V: 8.8 Mohm and 19.5 kohm. The gate node then lagged the bias
   node by tens of millivolts when the fast charge ended, and the rest would settle through Rb.
   The halves are now 12 um and 24 um (1.6 kohm at ss_cold). The wider NMOS also cancels most of the
   charge that the PMOS injects as it opens, which drops from 4 to 5 mV to about 2 mV.

Too much charge at wake
   The first core (Cin 2 pF, Ccas 1 pF) needed about 3.4 pC from iref at tt before the gain
   settled. Cin of 1.5 pF and Ccas of 0.75 pF bring it to about 2.6 pC, for 0.2 dB of gain and
   0.03 dB of noise figure.
