* Saturation probes: copies of circuit devices at the same terminal voltages, each on its own ground
* The extracted core renumbers its devices and renames the nets inside a unit, so the copies are
* driven only from nets that keep their names. Each copy has its own mismatch draw, so in a
* mismatch sample its vdsat may differ from the original's by a few mV.

* plain device
.subckt okavi_satprobe D G S B w=1 l=0.15
egate gcopy 0 G S 1
edrain dcopy 0 D S 1
ebody bcopy 0 B S 1
xm dcopy gcopy 0 bcopy sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends okavi_satprobe

* converter half-unit: pair device with its degeneration, from the shared source S
.subckt okavi_satprobe_unit D G S B
egate gcopy 0 G S 1
edrain dcopy 0 D S 1
ebody bcopy 0 B S 1
xm dcopy gcopy scopy bcopy sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr scopy 0 bcopy sky130_fd_pr__res_high_po w=5.73 l=1.12
.ends okavi_satprobe_unit
