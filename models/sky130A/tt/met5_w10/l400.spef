*SPEF "IEEE 1481-1998"
*DESIGN "zirc_wire"
*DATE "2026-12-21 a93fe4d"
*VENDOR "zirc"
*PROGRAM "zirc.writers"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// zirc_sky130A_tt_met5_w10 400 um, RC part of the zirc ladder of run 2026-12-21 a93fe4d
// claim: within 5 % or 2 ps of the fine RLC deck in delay and slew for sources of 400 ohm and more with ramps of 15 to 2000 ps or sources of 1000 ohm and more with ramps of 8 to 2000 ps (10 % to 90 %), loads of 1 to 50 fF and lengths up to 5000 um; stronger drivers use the SPICE subcircuit
// validity: ramps of 2558 ps and more (10 % to 90 %) keep the response close to an RC line but do not hold the unseen bound from every source (sources of 1 ohm and 50 ohm at that ramp can miss it); an RC model holds for sources of 413 ohm and more with ramps of 18.1 ps and more at 400 um; from the separation frequency 0.1368 GHz, Z0 45.9 ohm and the time of flight 6.471 fs/um with the return at the substrate

*D_NET wire 57.1369517
*CONN
*I u_drv:X O *D sky130_fd_sc_hd__buf_8
*I u_load:A I *D sky130_fd_sc_hd__nand3_2
*CAP
1 u_drv:X 14.4784881
2 wire:1 28.1799755
3 u_load:A 14.4784881
*RES
1 u_drv:X wire:1 0.580000049
2 wire:1 u_load:A 0.580000049
*END
