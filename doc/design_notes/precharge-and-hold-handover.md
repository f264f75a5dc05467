# Precharge during wordline fall, and the hold hand-over

The controller's PRE_N turned the precharge on at the clock's falling edge, while WL still fell through the delay lines and wldrv. Sixteen read-0 cells then fought the precharge devices and lifted VL1 in read phase two (35 mV at ff_hot in the first macro). prectl now holds the precharge off in reads until a replica wordline has fallen below a low NAND trip. The replica wordline is a wldrv that is always selected and carries 16 dummy cells and a row driver's SEL_N input. The access bench prints 0 ns of overlap at tt and ff_hot (signoff sim, schematic with the extracted slice).

With the precharge gated, VL1 still peaked at 77 mV at tt at the end of phase one. The read switch opened one gate delay before the hold closed, and the hold gate's rise coupled into the floating VL1. MN7 is now 0.3 um, so the read switch opens later, and MNC1, MNC2 (1.0 um) and MPR2 (0.8 um) bring the hold on sooner. The phase-two peak went to 5.8 mV at tt (scratch copy of the access deck) and 16 mV at ff_hot (signoff sim). The same change left VL1 at +41 mV in phase one at ff_hot, which is pending.
