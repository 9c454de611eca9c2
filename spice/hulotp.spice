* hulotp top level
* The eight columns come from an array netlist of the bench's fuse pattern, which
* defines hulotp_col0 to hulotp_col7 with the ports of otp_column.

.subckt hulotp VDD VSS VPPE CLK RSTB READ PGM A0 A1 A2 A3 A4
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 BUSY

* SEQUENCER
xseq CLK RSTB READ PGM VPP_LO VPP_HI BUSY RD BLPRE DLPREB ISO WLSEL ALLWL LOADB SAENB
+ PGMEN INHEN LVI SLHI SLLO BLFLT SINK VDD_SEQ VSS otp_seq

* Ammeters of the sequencer's rail and of VPP, read by benches to split the idle current.
* They were 1 Ohm and 0.5 Ohm straps, and a strap with no rail capacitance behind it
* stopped the transient at sequencer clock edges.
vmseq VDD VDD_SEQ 0
vmvpp VPP_SW VPP 0

* SUPPLIES
xvppsw PGMEN RSTB VPP_SW VPP_LO VPP_HI RDM_H VDD VPPE VSS otp_vppsw
xinhibit INHEN VI VDD VPPE VSS otp_inhibit

* ROW DECODER AND WORD LINES
xrowdec A0 A1 A2 A3 A4 RD WLSEL ALLWL LVI SLHI SLLO
+ WLEN0 WLEN1 WLEN2 WLEN3 WLEN4 WLEN5 WLEN6 WLEN7 WLEN8 WLEN9 WLEN10 WLEN11 WLEN12 WLEN13 WLEN14 WLEN15
+ RDA RDB IDLB SLX VDD VSS otp_rowdec
xwl0 WLEN0 RDM_H WL0 VDD VPP VSS otp_wldrv
xwl1 WLEN1 RDM_H WL1 VDD VPP VSS otp_wldrv
xwl2 WLEN2 RDM_H WL2 VDD VPP VSS otp_wldrv
xwl3 WLEN3 RDM_H WL3 VDD VPP VSS otp_wldrv
xwl4 WLEN4 RDM_H WL4 VDD VPP VSS otp_wldrv
xwl5 WLEN5 RDM_H WL5 VDD VPP VSS otp_wldrv
xwl6 WLEN6 RDM_H WL6 VDD VPP VSS otp_wldrv
xwl7 WLEN7 RDM_H WL7 VDD VPP VSS otp_wldrv
xwl8 WLEN8 RDM_H WL8 VDD VPP VSS otp_wldrv
xwl9 WLEN9 RDM_H WL9 VDD VPP VSS otp_wldrv
xwl10 WLEN10 RDM_H WL10 VDD VPP VSS otp_wldrv
xwl11 WLEN11 RDM_H WL11 VDD VPP VSS otp_wldrv
xwl12 WLEN12 RDM_H WL12 VDD VPP VSS otp_wldrv
xwl13 WLEN13 RDM_H WL13 VDD VPP VSS otp_wldrv
xwl14 WLEN14 RDM_H WL14 VDD VPP VSS otp_wldrv
xwl15 WLEN15 RDM_H WL15 VDD VPP VSS otp_wldrv

* Word line wire, about 90 um of Metal2 across eight columns. Estimate until drawn.
cwwl0 WL0 VSS 14f
cwwl1 WL1 VSS 14f
cwwl2 WL2 VSS 14f
cwwl3 WL3 VSS 14f
cwwl4 WL4 VSS 14f
cwwl5 WL5 VSS 14f
cwwl6 WL6 VSS 14f
cwwl7 WL7 VSS 14f
cwwl8 WL8 VSS 14f
cwwl9 WL9 VSS 14f
cwwl10 WL10 VSS 14f
cwwl11 WL11 VSS 14f
cwwl12 WL12 VSS 14f
cwwl13 WL13 VSS 14f
cwwl14 WL14 VSS 14f
cwwl15 WL15 VSS 14f

* COLUMN DRIVERS
xcd0 RDA RDB IDLB LVI SLHI SLX SINK BLFLT BLPRE DIN0 DIN8 RDM_H SLG0 SLB0 SLA0 BL0 BLPREB0 VDD VPP VI VSS otp_coldrv
xcd1 RDA RDB IDLB LVI SLHI SLX SINK BLFLT BLPRE DIN1 DIN9 RDM_H SLG1 SLB1 SLA1 BL1 BLPREB1 VDD VPP VI VSS otp_coldrv
xcd2 RDA RDB IDLB LVI SLHI SLX SINK BLFLT BLPRE DIN2 DIN10 RDM_H SLG2 SLB2 SLA2 BL2 BLPREB2 VDD VPP VI VSS otp_coldrv
xcd3 RDA RDB IDLB LVI SLHI SLX SINK BLFLT BLPRE DIN3 DIN11 RDM_H SLG3 SLB3 SLA3 BL3 BLPREB3 VDD VPP VI VSS otp_coldrv
xcd4 RDA RDB IDLB LVI SLHI SLX SINK BLFLT BLPRE DIN4 DIN12 RDM_H SLG4 SLB4 SLA4 BL4 BLPREB4 VDD VPP VI VSS otp_coldrv
xcd5 RDA RDB IDLB LVI SLHI SLX SINK BLFLT BLPRE DIN5 DIN13 RDM_H SLG5 SLB5 SLA5 BL5 BLPREB5 VDD VPP VI VSS otp_coldrv
xcd6 RDA RDB IDLB LVI SLHI SLX SINK BLFLT BLPRE DIN6 DIN14 RDM_H SLG6 SLB6 SLA6 BL6 BLPREB6 VDD VPP VI VSS otp_coldrv
xcd7 RDA RDB IDLB LVI SLHI SLX SINK BLFLT BLPRE DIN7 DIN15 RDM_H SLG7 SLB7 SLA7 BL7 BLPREB7 VDD VPP VI VSS otp_coldrv

* ARRAY
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 SLG0 SLB0 SLA0 BLPREB0 ISO DLPREB LOADB SAENB DOUT0 VDD VPP VSS hulotp_col0
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL1 SLG1 SLB1 SLA1 BLPREB1 ISO DLPREB LOADB SAENB DOUT1 VDD VPP VSS hulotp_col1
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL2 SLG2 SLB2 SLA2 BLPREB2 ISO DLPREB LOADB SAENB DOUT2 VDD VPP VSS hulotp_col2
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL3 SLG3 SLB3 SLA3 BLPREB3 ISO DLPREB LOADB SAENB DOUT3 VDD VPP VSS hulotp_col3
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL4 SLG4 SLB4 SLA4 BLPREB4 ISO DLPREB LOADB SAENB DOUT4 VDD VPP VSS hulotp_col4
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL5 SLG5 SLB5 SLA5 BLPREB5 ISO DLPREB LOADB SAENB DOUT5 VDD VPP VSS hulotp_col5
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL6 SLG6 SLB6 SLA6 BLPREB6 ISO DLPREB LOADB SAENB DOUT6 VDD VPP VSS hulotp_col6
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL7 SLG7 SLB7 SLA7 BLPREB7 ISO DLPREB LOADB SAENB DOUT7 VDD VPP VSS hulotp_col7

* Control lines across the eight columns. Estimate until drawn.
cwiso ISO VSS 20f
cwdlpreb DLPREB VSS 20f
cwloadb LOADB VSS 20f
cwsaenb SAENB VSS 20f
.ends hulotp
