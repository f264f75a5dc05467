# Delay line outputs were too slow with a two-stage buffer

In the first cut each delay line output was a NAND2 driving one large inverter. With about 100 fF on RPH, WPH and KICK the 10 to 90% rise time was 250 ps at tt (delaylines_tb, schematic). The small NAND could not drive the 5 um PMOS gate quickly, and a larger NAND would have loaded the chain tap.

RPH, WPH, WDRV and KICK are now a small NAND2 (NAND3 for KICK) followed by three inverters with a fan-out of about three. WLEN and SEN keep two stages with a larger NAND, because their falling edge must follow WLREQ and SAE closely. The last PMOS uses L=0.2 to keep the standby current down. The 10 to 90% edges are now 145 ps (rise) and 111 ps (fall) at tt on the 100 fF outputs. The chain tap only sees the small NAND, and the taps were moved to bring t_p1 and t_w1 back to 1.0 ns and 1.5 ns.

WPH and WDRV have since been cut down for active power: WPH is a NAND2 and one inverter that drive the four group gates of wphgate, and the last two WDRV stages are at half width (design note on active power with the drawn views).
