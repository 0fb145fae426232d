# zq_oscan: the delay loop left the VGA's input off by its integrator's offset

**What failed.** The integrator of the slow delay loop read the ladder's
taps, 0.164 of vp - vn, so at DC it held the taps at its OTA's offset and
left vp - vn, the VGA's input, at that offset over 0.164. The path bench's
twenty mismatch copies (CI run of 67f6d99) read the TIA's output difference
at 26.0 / 25.7 / 26.4 mV sigma and 52.3 / 52.2 / 52.9 mV at most at tt / ss /
ff, against a VGA input of about +-12 to +-18 mV (review of the fourth
landing, U4).

**Attempt 1 (scratch runs of the bench's mismatch stage, 2026-12-23).** The
integrator on the whole vp - vn (Rin on vp and vn), its rate kept by Rin
8 M / 0.164 = 48.8 M; the OTA's pair 2048 fins at L=40n, its mirror 256 fins
on 12 k of degeneration, the second stage a scaled copy of the mirror (768
fins on 4 k). vp - vn: 0.96 / 1.54 / 0.87 mV sigma, 4.25 mV at most at ss.
Cause: with every other device's mismatch set to zero, the second stage's
sinks alone (Nat, 4 fins, and Nc2, 6 fins, both L=40n: 10 to 13 % current
mismatch each) gave 1.23 mV sigma at ss, the pair 0.61 and the mirror 0.35:
their current error moves d, and the first stage's gain at L=40n in deep weak
inversion divides it by only about 20.

**Fix.** The pair at L=160n (the first stage's gain), the tail and the sink
at L=1280n with 96 and 144 fins (about 5 % and 4 %, one L so their 2 : 3
ratio tracks): 0.75 / 0.81 / 0.73 mV sigma in the same copies (0.55 / 0.55 /
0.54 mV in the final bench, whose draws moved with zq_vga's two new
devices: docs/notes/zq_vga-servo-range.md). canc_ac at
tt / ss / ff: the high-pass 7.35 / 5.71 / 9.64 MHz, the delay loop's unity
gain 17.0 / 8.5 / 25.6 kHz and peaking 0.66 / 0.47 / 0.71 dB (before: 7.34 /
5.71 / 9.63 MHz, 17.1 / 8.5 / 25.6 kHz, 0.66 / 0.46 / 0.70 dB), the residual
output difference with no mismatch -0.13 / -0.38 / -0.06 mV (before -0.99 /
-2.89 / -0.45). The path bench's figures after it are in the datasheet's
block table and the project's review table (U4).
