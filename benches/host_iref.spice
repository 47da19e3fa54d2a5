* Host bias generator for iref

* Force 1.2 V across a res_high_po and mirror the current into the IP. The
* current follows the poly sheet resistance, as a host's bandgap-over-R
* generator would, and the 20 MOhm shunt stands for the mirror's output
* resistance.
.subckt host_iref vdd out
Vforce force 0 1.2
Vsense force sense 0
XRref sense 0 0 sky130_fd_pr__res_high_po_0p35 L=119.5
Fmirror vdd out Vsense 1
Rshunt out vdd 20Meg
.ends host_iref
