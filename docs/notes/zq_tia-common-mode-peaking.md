# zq_tia: common-mode response peaked 10 dB near 500 MHz

**What failed.** benches/unit/tia_cm.sp (common-mode AC current into both TIA
inputs, static mixer, zq_oscan) showed the output common mode peaking
9.9 / 10.6 / 10.5 dB over its 1 MHz value at tt / ss / ff, near 530 MHz.

**Cause.** The loads' gates took the common mode of their stage's outputs
through 500 k (stage 1) and 100 k (stage 2). With the gate capacitance of the
loads those sense networks are low-passes at about 60 and 200 MHz; above them
the loads stop acting as diodes for common mode, stage 1's common-mode gain
rose from 0.68 to 2.5 (probe in runs/tt/tia_cm), and the common-mode loop
through the cross-coupled Cf (positive) came close to unity. Larger
stage-1 degeneration alone (Rt 600 or 1000 ohm) made it worse (20-34 dB),
since the sense was still slow.

**Fix.** Small capacitors across the sense resistors (10 fF on stage 1, 40 fF
on stage 2; they carry no difference signal because the sense node is a
virtual ground for it), stage-1 sense resistors 150 k, and Rt = 300 ohm of
common-mode degeneration under stage 1. Peaking then 1.06 / 0.90 / 1.56 dB,
and 1.06 / 0.82 / 1.58 dB with the final zq_oscan (tia_cm).
