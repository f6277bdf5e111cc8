* Okavi macro: analog level, supply detector, wake-up sequencer and its output buffers
.subckt okavi VDD VSS BBP BBN LO REF IBIAS EN RFP RFN READY
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4
xpor VDD VSS EN EN_SEQ okavi_por
xseq VDD VSS EN_SEQ REF TAILS_ON SEQ_BIAS SEQ_AMP SEQ_LO SEQ_READY okavi_seq
xbuf_bias SEQ_BIAS VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xbuf_amp SEQ_AMP VSS VSS VDD VDD AMP_EN sky130_fd_sc_hd__buf_2
xbuf_lo SEQ_LO VSS VSS VDD VDD LO_EN sky130_fd_sc_hd__buf_2
xbuf_ready SEQ_READY VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
xanalog VDD VSS BBP BBN LO IBIAS RFP RFN BIAS_EN AMP_EN LO_EN TAILS_ON
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 GT0 GT1 GT2 GT3 GT4 okavi_analog

* enable routing from the logic corner to the blocks
cw_bias_en BIAS_EN VSS 20f
cw_amp_en AMP_EN VSS 20f
cw_lo_en LO_EN VSS 20f
cw_en_seq EN_SEQ VSS 10f
cw_tails_on TAILS_ON VSS 20f
.ends okavi
