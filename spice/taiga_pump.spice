* Taiga-pump top

.subckt taiga_pump VDD VSS CLK RSTN VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BURST2 VOUT

* controller
xctrl VDD VSS CLK RSTN dec BURST2 en pre taiga_ctrl

* pump
xclock VDD VSS CLK en pha phb cka ckb ckc clkgen
xdrive VDD VSS pha phb cka ckb pre pla1 plb1 pla2 plb2 ga gan gb gbn preb cp_drv
xcore VDD VSS VOUT pre pla1 plb1 pla2 plb2 ga gan gb gbn preb cp_core
xdecap VOUT VSS decap

* feedback and comparator
xdivider VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 tap divider
xpreamp VDD VSS VREF tap outp outn preamp
xlatch VDD VSS outp outn ckc dec salatch

* reference decoupling, 2 pF
xcref VREF VSS cap_cmim w=36.5u l=36.5u

* estimated wires between the drawn cells
xwires VSS pha phb cka ckb pla1 plb1 pla2 plb2 ga gan gb gbn preb core_wires

* estimated wires to the other blocks, 0.2 fF/um at minimum width and 0.5 fF/um at 4 um
* clock generator to latch, 50 um
cw_ckc ckc VSS 10f
* controller to clock generator and clock buffers, 25 and 50 um
cw_en en VSS 5f
cw_pre pre VSS 10f
* latch to controller, divider to preamplifier, preamplifier to latch, 25 and 15 um
cw_dec dec VSS 5f
cw_tap tap VSS 5f
cw_outp outp VSS 3f
cw_outn outn VSS 3f
* pump core to decoupling and divider, 200 um at 4 um
cw_vout VOUT VSS 100f

.ends taiga_pump

.include core_wires.inc
