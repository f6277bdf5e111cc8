# TAILS_ON bound counted as unconstrained

## Failure

With TAILS_ON bounded like EN (`set_max_delay -ignore_clock_latency 2.0` from the port to the registers' data pins and `set_false_path -hold`), the flow itself ran through, but the first timing session of `flow/seq_flow.sh` stopped with `check_setup: Warning: There is 1 unconstrained endpoint. tails[0]$_DFF_PN0_/D`.

## Cause

The bound worked. `report_checks -from [get_ports TAILS_ON]` showed the path in the path delay group with 1.258 ns of slack at the slow corner before extraction. This OpenSTA's unconstrained-endpoint check counts a setup endpoint as constrained only when a clocked arrival reaches it, and a port with no input delay has none. EN escapes the same check because its endpoints are reset pins, which have recovery checks, not setup checks.

## Fix

The SDC gives TAILS_ON an input delay of 0 on a virtual clock, tails, with the same 50 ns period as REF. The bound still overrides the setup check between the two clocks and the hold check stays false, so the slack is unchanged (1.240 ns at the slow corner with parasitics) and nothing is eased. check_setup is then clean, and `flow/seq_flow.sh` ends with 1.230 ns setup and 0.153 ns hold slack, no route violation and no DRC error. We kept check_setup as it is, because an unconstrained endpoint anywhere else must still stop the bench.
