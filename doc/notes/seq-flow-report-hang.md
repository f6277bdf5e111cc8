# Final report of the sequencer flow hung on a dummy load

## Failure

The first run of `flow/seq_flow.sh build/flow` stopped in the flow's final report. OpenROAD printed `[ERROR GUI-0111] Timing pin clkload0/X has a null net` in the step that saves the report images, and then sat idle with no CPU time used for over 11 minutes until it was killed. Everything up to the fill had finished in under a minute.

## Cause

The clock tree builder adds dummy loads (clkload0, a clkbuf_1 with an open output) to balance its leaves. The final report opens the built-in GUI to save its images whenever OpenROAD is built with one, and the image script stops on that open output. The GUI stays open after the error, so the session never exits.

## Fix

config.mk sets CTS_ARGS to the flow's default arguments plus -dont_use_dummy_load. Nine flops on two clock buffers need no load balancing. The next run of `flow/seq_flow.sh build/flow` went through the final report, the DRC and both timing sessions in 57 s wall clock.
