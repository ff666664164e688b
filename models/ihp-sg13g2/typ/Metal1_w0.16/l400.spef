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

// zirc_ihp-sg13g2_typ_Metal1_w0p16 400 um, RC part of the zirc ladder of run 2026-12-21 a93fe4d
// claim: within 5 % or 2 ps of the fine RLC deck in delay and slew for sources of 400 ohm and more with ramps of 15 to 2000 ps or sources of 1000 ohm and more with ramps of 8 to 2000 ps (10 % to 90 %), loads of 1 to 50 fF and lengths up to 5000 um; stronger drivers use the SPICE subcircuit
// validity: ramps of 20 ps and more (10 % to 90 %) keep the response close to an RC line but do not hold the unseen bound from every source (sources of 1 ohm and 50 ohm at that ramp can miss it); an RC model holds for sources of 760 ohm and more with ramps of 19.8 ps and more at 400 um; from the separation frequency 17.5 GHz, Z0 84.4 ohm and the time of flight 7.067 fs/um with the return at the substrate

*D_NET wire 33.4727793
*CONN
*I u_drv:X O *D sg13g2_buf_4
*I u_load:A I *D sg13g2_inv_2
*CAP
1 u_drv:X 8.36819482
2 wire:1 16.7363896
3 u_load:A 8.36819482
*RES
1 u_drv:X wire:1 137.5
2 wire:1 u_load:A 137.5
*END
