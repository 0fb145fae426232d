# zq_pfd: a minimum inverter pair as the reset delay put ss over 50 ps

**What failed.** The first cut of the explicit delay element (review of the
first landing, R5) put two minimum inverters (one fin each) between the NAND
and the reset driver, with the rest of the cell as before. The reset pulse
(benches/unit/pfd_reset.sp, ref and fb aligned) became 49.1 ps at tt,
65.3 ps at ss and 39.4 ps at ff: ss over the 50 ps limit. Speeding up the
rest of the loop (y pull-up 2 fins, q pull-down 2 fins, reset driver pmos
2 fins) brought it to 35.4 / 46.8 / 28.7 ps: ff under 30 ps, ratio ss/ff 1.63
against the 1.67 the window allows.

**Cause.** The pair added 11.2 / 15.5 / 8.6 ps, a spread of 1.81 from ff to
ss, against about 1.6 for the rest of the reset loop. A one-fin inverter
driving one fin is loaded mostly by wire capacitance (0.15 fF, spread by
cfac 0.9 to 1.1), so its delay carries the capacitor spread on top of the
devices'. Longer devices (L = 40n, 60n) in the pair spread more (1.8 per
added ps). Stages loaded by device gates spread least (the q inverter's
one-fin pull-down into q's gate load: 1.56).

**Fix.** The delay element is an inverter pair of two fins each, each node
loaded by a one-fin nmos and pmos gate used as a capacitor (device
capacitance, not wire), about 11 ps at tt; the NAND's nmos stack, the x
pull-down and the y pull-up are 3 fins (fast edges that add little spread),
the reset driver's pmos 2 fins, the q pull-down stays at 1 fin (the loop's
least-spread stage). Reset pulse 37.6 / 48.6 / 31.1 ps at tt / ss / ff
(ratio 1.56): margins 1.4 ps at ss and 1.1 ps at ff (the old cell had 0.2
and 0.9 ps). A change of any device in the reset loop must be rerun at all
three corners.

**Shown by.** `python3 benches/unit.py pfd_reset --corner tt|ss|ff`.
