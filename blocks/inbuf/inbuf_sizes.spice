* Input buffer sizes (blocks/inbuf: inbuf_cell.sch; the one place they are written).
* Loads (gate area on each buffered net, from the block schematics): SEL: 5 um x 0.13 um of fuse-mux switch
* gate (~8 fF with overlap and wiring allowance); EN, SEN, STB, TRIP: one or two logic gates of 0.3u/0.6u
* (~1-2 fF); LD: three gates of one latch bit (~1 fF); CLR: two gates in each of eight latch bits (~3 fF).
* Stage 1 minimum width (the standard-cell driver sees ~0.6 fF of input); stage 2 twice as wide (a fan-out
* of about 2..4 to its load at m=1; the SEL buffers are two cells in parallel, m=2 in inbuf.sch).
* PMOS twice the NMOS width: the switching threshold near VDD/2 (an input from a standard cell swings
* rail to rail, so no hysteresis is needed). Minimum length: the least switched charge per edge.
.param ib_l=0.13u
.param ib_n1_w=0.15u
.param ib_p1_w=0.3u
.param ib_n2_w=0.3u
.param ib_p2_w=0.6u
* keeper: a weak NMOS (gate nb) that holds an undriven input low from power-up on; the driver overpowers
* it on a rising edge (its saturation current, ~35 uA at tt, against sg13g2_buf_1's ~0.24 mA). Its gate
* is on nb, so its gate area is charged on every falling input edge: 0.15u/2u (3.9 fF of gate, two thirds of
* the buffer's energy per falling edge) was cut to 0.15u/0.5u (~1 fF); a leakage-level hold needs no more.
.param ib_k_w=0.15u
.param ib_k_l=0.5u
* The load each buffer is sized for (the gates on its output net in the block schematics, at the gate charge
* of a 0 -> 1.2 V step, tt/27 C: 1.68 fF per um of 0.13 um NMOS with source and drain grounded, 1.36 fF for a
* 0.3u/0.6u logic-gate input pair; ~0.1-0.6 fF added for the wire). The input-buffer benches load each
* buffer with its rated load; in the top the real gates are the load.
*   EN: one input pair of the bias distributor (bi_lg 0.3u/0.6u)       1.36 fF -> 1.5 fF
*   SEN, STB: one NAND input pair of the fuse sense (fs_lg)             1.36 fF -> 1.5 fF
*   TRIP1, TRIP0: two input pairs of the fuse sense (fs_lg)            2.7 fF  -> 3 fF
*   SEL<i>: fuse-mux force 4u/0.13u + sense 1u/0.13u switch gates      8.4 fF  -> 9 fF
*   LD<i>: four 0.15u gates of one latch bit                            ~1.3 fF -> 1.5 fF
*   CLR: two 0.15u gates in each of the eight latch bits                ~4.8 fF -> 5 fF
.param ib_cl_en=1.5f
.param ib_cl_sen=1.5f
.param ib_cl_stb=1.5f
.param ib_cl_trip=3f
.param ib_cl_sel=9f
.param ib_cl_ld=1.5f
.param ib_cl_clr=5f
