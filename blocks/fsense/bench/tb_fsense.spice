* Test bench of the read path: reference -> bias distributor -> fuse sense, one fuse.
* Bias and fuse sense run from VDDRP (same voltage as VDD) so their current is measured apart from the reference.
* Placeholders (@...@) are filled by fsense_benches.tcl; ideal sources and the swept bench
* resistor live here only (the fuse models of tests/cases are kit resistors).
@LIB@
@RESLIB@
.lib cornerCAP.lib cap_typ
@INCLUDES@
.param vsup=@VDD@
.temp @TEMP@
VDD vdd 0 DC {vsup}
VSS vss 0 0
XREF vdd vss vref pbias trim0 trim1 trim2 trim3 trim4 ref
* the reference's trim register at its nominal code
@TRIM@
VDDRP vddrp 0 DC {vsup}
XBIAS vddrp vss pbias en pg bias
XFS vddrp vss pg force sense sen stb trip1 trip0 out fsense
* Kelvin mux: the fuse under test on channel 0 (node fuse), intact fuses on the other seven (their off
* switches leak from FORCE/SENSE as in the array); the selects are bench sources
XMUX force sense 0 0 0 0 0 0 0 sel0 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fuse vss fmux
VSEL0 sel0 0 {vsup}
XF7 fi7 vss vss fuse_intact
XF6 fi6 vss vss fuse_intact
XF5 fi5 vss vss fuse_intact
XF4 fi4 vss vss fuse_intact
XF3 fi3 vss vss fuse_intact
XF2 fi2 vss vss fuse_intact
XF1 fi1 vss vss fuse_intact
@FUSE@
* wiring capacitance of the fuse pad
CFUSE fuse vss @CFUSE@
* the comparator output drives the sequencer input and wiring
COUT out vss 10f
* the output SR latch is bistable: start the operating point from a defined state, not its metastable point
.nodeset v(xfs.q)=0
* digital stimuli at VDD levels
@STIM@
