# cml2cmos: PMOS instances named with P

The first netlist named its PMOS devices Pslice_p, Pstage2_p and so on. ngspice read each of them as a plain MOSFET and stopped with "model type mismatch" on every one, because only N instances reach the OSDI BSIM-CMG model. Every device now starts with N, with _down and _up suffixes for the NMOS and PMOS of each inverter.
