# The last t_dec stage was slow into the WLEN gate

With the t_dec chain ending in a slow stage that drove the 1.6 um NAND2 of the WLEN gate directly, the last stage alone took 210 ps and t_dec came out at 680 ps at tt (dl_path deck, schematic). The slow edge also kept the NAND and the large WLEN inverter in their crowbar region for longer than needed.

The t_dec chain now starts and ends with a minimum-length inverter. The first one keeps the load on WLREQ small, and the last one gives the WLEN NAND a sharp edge. With six slow stages between them t_dec is 628 ps at tt (delaylines_tb, schematic).
