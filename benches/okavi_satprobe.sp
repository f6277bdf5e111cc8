* Saturation probe: a copy of an NMOS at the terminal voltages of a device in the circuit
* The extracted core renumbers its devices, so their own vdsat cannot be read. The copy sits on
* its own source node and loads nothing but the sense inputs of its controlled sources. It has
* its own mismatch draw, so in a mismatch sample its vdsat may differ by a few mV.
.subckt okavi_satprobe D G S B w=1 l=0.15
egate gcopy 0 G S 1
edrain dcopy 0 D S 1
ebody bcopy 0 B S 1
xm dcopy gcopy 0 bcopy sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends okavi_satprobe
