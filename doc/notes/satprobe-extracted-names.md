# Saturation margins could not be read on the extracted core

## Failure

The first saturation measure in the two-tone bench read @m.xfix.xdut.xcore.xu1.xma...[vdsat] and the node xu1.sa directly, as the compression bench did for drain_margin_mv. With the core's layout key in signoff/okavi.toml, both would have voided every run: the extracted netlist renumbers its devices (X0, X1 and so on) and names the nets inside the main units after their position (net_2_27_43_44), and signoff renames hierarchical nodes only for a cell that the deck itself instantiates, which okavi_core is not.

## Cause

Device parameters are only reachable by instance name, and only the core's ports and its matched inner nets (dp, dn, rdp, rdn) keep their names after extraction.

## Fix

benches/okavi_satprobe.sp holds probe copies: a device, or a pair device with its degeneration resistor, on its own ground, driven by controlled sources from nets that keep their names (gate, drain, S and VSS). The copy carries the same current at the same terminal voltages, so its Vds - Vdsat is the original's. On the schematic at tt, at the compression bench's 1 dB drive, the copy and the original device gave the same margins to the microvolt (-126.5 and -114.4 mV, a plain ngspice run of the bench's deck with both saved). A first version named its inner nodes d, g and b, which ngspice reads as the ports D, G and B, and stopped with "shorted VCVS".
