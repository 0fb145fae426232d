# Model bench: the logic waited for fb for ever

**What failed.** The first lock run of tb/zq_model_tb.sv (rtl/*.sv with
model/zq_core_m.sv, x16, tt) never left the sequencer's WAITFB state although
the model's fb toggled at 208 MHz: fb's Gray count read X in the ref domain.

**Cause.** rst_n was declared `logic rst_n = 1'b0`. A declaration's initial
value is set before simulation starts and makes no event, so no
`negedge rst_n` ever reached the logic's asynchronous resets; the fb-clocked
counter and its reset synchroniser stayed X.

**Fix.** rst_n is declared without a value and set to 0 by the bench's
initial block at time 0 (an X -> 0 edge, which the asynchronous resets see).

**Shown by.** benches/model.py's lock runs at tt: lock at 2.1 to 2.4 us at
x14, x16 and x18.
