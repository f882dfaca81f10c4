* Estimated wires between the drawn cells

* 0.2 fF/um at minimum width and 0.5 fF/um at 4 um, lengths beside each group
.subckt core_wires VSS pha phb cka ckb pla1 plb1 pla2 plb2 ga gan gb gbn preb
* clock generator to clock buffers, 75 um each
cw_pha pha VSS 15f
cw_phb phb VSS 15f
cw_cka cka VSS 15f
cw_ckb ckb VSS 15f
* clock buffers to pump core, 20 um each, 4 um wide for the plates
cw_pla1 pla1 VSS 10f
cw_plb1 plb1 VSS 10f
cw_pla2 pla2 VSS 10f
cw_plb2 plb2 VSS 10f
cw_ga ga VSS 4f
cw_gan gan VSS 4f
cw_gb gb VSS 4f
cw_gbn gbn VSS 4f
cw_preb preb VSS 4f
.ends core_wires
