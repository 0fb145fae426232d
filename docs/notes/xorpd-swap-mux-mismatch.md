# zq_xorpd: with two-fin swap muxes the swap left half of one copy's offset

**What failed.** zq_xorpd's swap (review of the first landing, R7) is a
transmission-gate 2:1 mux in front of each of the eight gate inputs. With
2-fin mux devices, benches/unit/xorpd_swap.sp at tt (mismatch on, seed 11,
three copies at zero signal) gave, sel = 0, offsets of +3.25, -0.67 and
-2.36 mV straight and -0.25, +0.10 and -1.24 mV left after the
straight-and-swapped average: the third copy kept half its offset (75 % of
the summed offset removed; sel = 1: 92 %).

**Cause.** The swap exchanges the gates' functions but not the muxes: the
straight and the swapped signal pass through different transmission gates,
so the muxes' own mismatch (their on-resistance into the gate's input
capacitance sets a delay of 1 to 2 ps) is not removed, and at 2 fins it was a
good part of the detector's offset.

**Fix.** Mux devices of 4 fins (half the resistance, 1/sqrt(2) of the
threshold spread): offsets +3.67, -0.46, -1.30 mV straight, +0.04, +0.15,
-0.38 mV after the average at tt (89 % removed at sel = 0, 97 % at sel = 1).
Each clock line now carries four 4-fin transmission gates' diffusion.

**Shown by.** `python3 benches/unit.py xorpd_swap --corner tt|ss|ff`.
