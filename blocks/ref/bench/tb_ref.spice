* Test bench around the reference: supply with an AC handle, the block as a subcircuit.
* Placeholders (@...@) are filled by ref_benches.tcl; ideal sources live here only.
@LIB@
.lib cornerCAP.lib cap_typ
.include @SIZES@
.include @NETLIST@
.param vsup=@VDD@
.temp @TEMP@
VDD vdd 0 DC {vsup} AC 1 @VDDTRAN@
VSS vss 0 0
@TRIM@
XREF vdd vss vref pbias trim0 trim1 trim2 trim3 trim4 ref
* the bias tap sees the gate load of a distributor mirror, not an open pin: a bench element standing in for
* the bias distributor (blocks/bias) of the chip. VREF carries nothing but the block's own CVREF, as in
* the top level, where the pin goes nowhere else.
CPB pbias vdd 50f
