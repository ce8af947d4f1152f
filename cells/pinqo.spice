* pinqo: quadrature LO generator top level

.subckt pinqo VDD_VCO VDD_DIV VDD_BUF VSS IBIAS VTUNE B1 B0 LOIP LOIN LOQP LOQN

* bias and references
xbias VDD_VCO VSS IBIAS rvco rdiv rbufi rbufq pinqo_bias

* oscillator and tank
xvco VDD_VCO VSS VTUNE B1 B0 rvco tp tn pinqo_vco
xind tp tn pinqo_ind

* divider core
xdiv VDD_DIV VSS tp tn rdiv ip in qp qn pinqo_div

* output buffers
xbufi VDD_BUF VSS ip in LOIP LOIN rbufi pinqo_buf
xbufq VDD_BUF VSS qp qn LOQP LOQN rbufq pinqo_buf

* wire estimates between blocks
* Tank to divider input: about 120 um of paired metal 4 per side.
Cw_tp tp VSS 12f
Cw_tn tn VSS 12f
* Divider outputs to buffer inputs: about 60 um of metal 2 per side.
Cw_ip ip VSS 6f
Cw_in in VSS 6f
Cw_qp qp VSS 6f
Cw_qn qn VSS 6f
* Reference lines: about 150 um each of metal 2.
Cw_rvco rvco VSS 12f
Cw_rdiv rdiv VSS 12f
Cw_rbufi rbufi VSS 12f
Cw_rbufq rbufq VSS 12f
* Buffer outputs to the block edge: about 100 um of metal 3 per side.
Cw_loip LOIP VSS 10f
Cw_loin LOIN VSS 10f
Cw_loqp LOQP VSS 10f
Cw_loqn LOQN VSS 10f

.ends pinqo
