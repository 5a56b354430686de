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
XREF vdd vss vref pbias ref
VDDRP vddrp 0 DC {vsup}
XBIAS vddrp vss pbias en pg bias
XFS vddrp vss pg fuse sen stb trip1 trip0 out fsense
* fuse under test (and the wiring/mux capacitance of the fuse node)
@FUSE@
CFUSE fuse vss @CFUSE@
* the comparator output drives the sequencer input and wiring
COUT out vss 10f
* digital stimuli at VDD levels
@STIM@
