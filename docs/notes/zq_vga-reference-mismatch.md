# zq_vga: the first tail reference moved G by 31 % under mismatch

**What failed.** The Delta-Vgs tail reference (docs/notes/zq_vga-gain-corners.md)
was first built small: a 16 : 128-fin weak-inversion pair at 0.56 uA,
4-fin L=160n PMOS mirrors and a 4-fin tail diode. Twelve seeds with
mmsig = 15 mV (code 34, tt, ideal 10 uA bias; scratch runs, not kept) gave
G a sigma of 31 % against 4.3 % for the first VGA (whose tail copied nb
directly). A second try with
L=2560n mirrors, diode and units (sigma 3.8-5 %) lost 12 % of G at ss: the
long PMOS needed 0.55 V of Vsg, which left the 8 x device's drain 0.05 V
above its source, out of saturation.

**Cause.** At 0.56 uA every mirror device sat in weak inversion, where a
threshold offset moves the current by offset / (n VT): a 4-fin device
(10.6 mV sigma) copies its current with about 35 % sigma, and the tail
diode's offset moves every unit at once. In this kit the offset depends on
the fin count only, not on L.

**Fix.** iref raised to 8 uA (Rp 7.0 k), the pair 256 : 2048 fins, the
mirrors 64 fins at L=1280n, the tail copy x 4 into a 192-fin diode.
benches/unit/vga_mm.sp (24 copies, each with its own zq_bias, code 34)
now gives G a sigma of 6.6 / 4.5 / 7.6 % at tt / ss / ff (12.0 to 15.5 at
tt), and nominal G stays within 3 % of tt's at ss and ff. The first VGA,
fed by zq_bias with mismatch, moved by 42 % over twelve seeds (a scratch
run, not kept): zq_bias's unit current itself spreads 43 % sigma (2.0 to
19 uA), which the new reference keeps out of G. The reference draws about
50 uA in all (iref twice and the x 4 copy). Still open: 4.5-7.6 % sigma
is a per-die path gain error that a fixed per-band table cannot remove
(3 sigma 23 % at ff against the 20 % the architecture allows after the
table); vo's offset is 48 / 46 / 50 mV sigma (up to 120 mV) at code 34,
as with the first VGA.
