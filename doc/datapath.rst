Datapaths
=========

A datapath is a stack of rows, one row for each bit, with bit 0 at the bottom. Row 0 is placed in orientation N and the rows alternate N and FS, so that neighbouring rows share a rail. The chain signal (carry or kill) runs on one met2 track at a fixed x for the whole stack. In each row the tiler draws met2 from the bottom edge of the row up to the chain-input jog, and from the chain-output jog up to the top edge. The jogs are met1 at y = 0.85 um (input) and y = 1.87 um (output) above the bottom of the row, so every chain pin of a leaf cell covers both heights in li1 and one layout serves both orientations.

The tiler, the datapaths and the proof benches are not built yet. This page states the rules that the tiler must keep when it is built.

Supply straps
-------------

Abutting rows share their rails, but nothing in a row joins one rail to the next. A 16-row stack has eight separate VPWR rails, each on its own n-well, and nine VGND rails that meet only through the taps and the substrate. The tiler therefore joins every VPWR rail, and every VGND rail, with vertical met2 straps and via1 and mcon stacks that keep clear of the chain track. Each supply is labelled on one shape only, so that LVS tests the straps instead of joining the rails by name.

Repeater rows
-------------

Repeater rows (sip_cbuf_2 or sip_cbuf_4 with a tap) are inserted in pairs, so that the top row of a stack with an even number of bits is in orientation FS and the chain leaves it true. The tiler refuses an odd count.
