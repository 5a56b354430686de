* Fuse models for the read-path benches (bench input, kit resistors only). Pins: A B SUB (SUB = body tie).
* intact   : rsil strip, 1 x 18 um  -> ~0.13 kohm typ/27 C, <= 200 ohm at res_wcs/125 C (the spec bound)
* blown    : rppd strip, 1 x 44 um  -> ~11.5 kohm typ/27 C, >= 10 kohm at res_bcs/-40 C (the spec bound)
* marginal : rppd strip, 2 x 9.9 um -> ~1.32 kohm, an under-blown fuse between the margin-low (0.667 x)
*            and margin-high (1.333 x) trip levels (geometric middle; rppd, so it tracks the replica)
.subckt fuse_intact A B SUB
XR A B SUB rsil w=1u l=18u m=1 b=0
.ends fuse_intact
.subckt fuse_blown A B SUB
XR A B SUB rppd w=1u l=44u m=1 b=0
.ends fuse_blown
.subckt fuse_marginal A B SUB
XR A B SUB rppd w=2u l=9.9u m=1 b=0
.ends fuse_marginal
