# Margin bench without its drivers in the column configuration

## Failure

The margin bench moved to signoff/otp_column.toml, whose only cell is otp_column. Every run there stopped at once with "unknown subckt: xcd ... otp_coldrv" (signoff sim, tt, two samples), so the DLINE margin row had no value. The bench also held fourteen word lines at 0 V with ideal sources and tied VPP to VDD through 0.5 Ohm, and took 12 s to 24 s a sample against the plan's 10 s.

## Cause

signoff hands a command bench only the cells that its configuration lists, so $SIGNOFF_NETLIST held the column and nothing that drives it. The deck relied on the drivers coming in with it, as they did in the whole-macro configuration. Most of the time went into the trip-point sweep, 600 points at 2 mV across the whole supply.

## Fix

- tools/margin.py includes the schematic column driver, word-line driver, VPP switch and inhibit from build/xschem itself. Each is instantiated by port name from its netlist's header, so a change of ports fails the bench with the port named.
- Every word line has its own otp_wldrv, VPP comes from otp_vppsw with RSTB released, and VI from otp_inhibit with INHEN low. Every control comes from a 500 Ohm source with 100 ps edges, constants included.
- The operating point then failed dynamic and true gmin stepping and needed source stepping, with singular matrices at floating nodes of the VPP switch under KLU. The deck now takes the options of the whole-macro benches (gear, KLU, a 1 TOhm shunt on every node, itl1 of 1000), and gmin stepping converges.
- The trip point comes from a 40 mV sweep across the supply and a 2 mV sweep of 80 mV around its crossing. The fine result must lie within one coarse step of the coarse one.
- The reads start at edge 0 and the run ends after the second latch.

A sample now takes 7.2 s at tt and 7.6 s at ss_cold (signoff sim, three samples each, schematic), and 7.2 s to 7.7 s at the other three corners (two samples each).
