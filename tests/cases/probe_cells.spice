Two integrators and a neighbour, for the device look-up tests
* ----------------------------------------------------------------------------
* probe_cells.spice   schematic and extracted devices by their nets
* ----------------------------------------------------------------------------
* lact_split holds a device with the nets of the IX diode, which the
* look-up must not find there.
.subckt lact_split vdd vss ix deg_msxd
XMQ ix ix deg_msxd vss sky130_fd_pr__nfet_01v8 L=8 W=8
.ends

* lact_integrator as the extraction writes it: renumbered, the IX diode
* with drain and source exchanged, an lvt copy across a continuation line
.subckt lact_integrator vdd vss ix ocp cp deg_msxd odp
X0 deg_msxd ix ix vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X1 vss cp cp vss sky130_fd_pr__res_high_po_0p35 l=48.25
X2 ocp cp vss vss
+ sky130_fd_pr__nfet_01v8_lvt ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=4
X3 odp odp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X4 odp odp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
Cw0 cp vss 1.2e-14
.ends lact_integrator
