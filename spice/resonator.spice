* chaband resonator

* Input resistors, the same 4 kOhm res_high_po unit as R1
.subckt input_resistors vss inp inn vip vin
xrinp inp vip vss sky130_fd_pr__res_high_po_0p35 l=3.05
xrinn inn vin vss sky130_fd_pr__res_high_po_0p35 l=3.05
.ends input_resistors

.subckt resonator vdd vss inp inn vip vin vop von vcm ibias t0 t1 t2 t3 t4
xrin vss inp inn vip vin input_resistors
xcore vdd vss vip vin vop von vcm ibias t0 t1 t2 t3 t4 core
.ends resonator
