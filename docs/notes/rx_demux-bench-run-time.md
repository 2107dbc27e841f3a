# rx_demux: bench run time and start-up

## 1. What failed

The first cut of rx_demux and rx_divider was built from kit standard cells (DFFHQNx1, DLLx1, AND2, XOR2), and the bench found each flop's setup and hold requirement by bisection on separate fixture flops. The operating point of that deck did not converge (gmin and source stepping both failed) and was stopped after ten minutes. With uic the first 700 ps transient still had not finished after two and a half minutes at tt.

## 2. Cause

The kit's standard-cell netlists are extracted views with hundreds of parasitic elements a cell, and every Newton iteration evaluates every BSIM-CMG device. Matrix load took 80% of the run time. The fixtures added about 400 devices and nine reruns of the whole deck.

## 3. Fix

Both blocks use a transmission-gate flop of about 20 devices (the shared leaf rx_flop), and the demux adds its own latch (rx_demux_latch). The bench drops the fixtures and refers setup and hold to the master latch inside each flop (the last change of mb before ckn falls, and the first change of d after ckp rises), so no requirement has to be characterized. Kit cells remain only in the bench's clock, reset, trim and rx_clk1p25 buffers. The transient starts with uic. At tt the whole bench (threshold search and two 8.6 ns runs) took about 13 CPU minutes. The threshold search, the integration method and the step limit were changed afterwards, as described in "rx_demux: threshold search of the 1 mV case".
