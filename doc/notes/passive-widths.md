# passives: resistor widths that the kit's generator cannot draw

**Seen** (read, not run): the summer's res_high_po were W=2 and the bias block's W=1, widths that the
kit's Magic generator does not offer (it draws 0.35, 0.69, 1.41, 2.85 and 5.73 um). A drawn resistor at
another width would not match its schematic, and its ratio and value would differ from what was
simulated.

**Fix.** Every res_high_po at a drawable width with the same number of squares: summer R1..R8 W=2.85
L=171 (was 2/120; the area grows from 240 to 487 um^2 a resistor, better ratio matching), bias Rs and
Rcm units W=1.41 L=16 (was 1/11.35), cmfb Rz already W=1.41. The heads make W=1.41 L=16 ~6 % lower in
value than W=1 L=11.35: the reference current rose from 5.3 to 5.6 uA at tt. Rows run again after the
change (signoff run): feedthrough 40 of 40 at ss_hot (200 of 200 in the longer run, doc/mismatch.md),
bandwidth 28.1 MHz at ss_hot.
