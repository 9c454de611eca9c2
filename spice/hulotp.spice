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
xrowdec A1 A2 A3 A4 WLSEL ALLWL
+ WLEN0 WLEN1 WLEN2 WLEN3 WLEN4 WLEN5 WLEN6 WLEN7 WLEN8 WLEN9 WLEN10 WLEN11 WLEN12 WLEN13 WLEN14 WLEN15
+ VDD VSS otp_rowdec
xwl0 WLEN0 RDM_D WL0 VDD VPP VSS otp_wldrv
xwl1 WLEN1 RDM_D WL1 VDD VPP VSS otp_wldrv
xwl2 WLEN2 RDM_D WL2 VDD VPP VSS otp_wldrv
xwl3 WLEN3 RDM_D WL3 VDD VPP VSS otp_wldrv
xwl4 WLEN4 RDM_D WL4 VDD VPP VSS otp_wldrv
xwl5 WLEN5 RDM_D WL5 VDD VPP VSS otp_wldrv
xwl6 WLEN6 RDM_D WL6 VDD VPP VSS otp_wldrv
xwl7 WLEN7 RDM_D WL7 VDD VPP VSS otp_wldrv
xwl8 WLEN8 RDM_D WL8 VDD VPP VSS otp_wldrv
xwl9 WLEN9 RDM_D WL9 VDD VPP VSS otp_wldrv
xwl10 WLEN10 RDM_D WL10 VDD VPP VSS otp_wldrv
xwl11 WLEN11 RDM_D WL11 VDD VPP VSS otp_wldrv
xwl12 WLEN12 RDM_D WL12 VDD VPP VSS otp_wldrv
xwl13 WLEN13 RDM_D WL13 VDD VPP VSS otp_wldrv
xwl14 WLEN14 RDM_D WL14 VDD VPP VSS otp_wldrv
xwl15 WLEN15 RDM_D WL15 VDD VPP VSS otp_wldrv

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
* The column controls decode the sequencer once for all eight columns. Each driver adds
* only its data, D0 from DIN[c] and D1 from DIN[c+8].
xcolctl RD A0 LVI SLHI SLLO BLFLT SINK BLPRE RDM_H
+ SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H BLPREB_H PDG PDB PDA PDSEL SINKEN BLHOLD RDM_D
+ VDD VPP VPPE VSS otp_colctl
xcd0 DIN0 DIN8 SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H PDG PDB PDA PDSEL SINKEN BLHOLD
+ SLG0 SLB0 SLA0 BL0 VDD VPP VI VSS otp_coldrv
xcd1 DIN1 DIN9 SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H PDG PDB PDA PDSEL SINKEN BLHOLD
+ SLG1 SLB1 SLA1 BL1 VDD VPP VI VSS otp_coldrv
xcd2 DIN2 DIN10 SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H PDG PDB PDA PDSEL SINKEN BLHOLD
+ SLG2 SLB2 SLA2 BL2 VDD VPP VI VSS otp_coldrv
xcd3 DIN3 DIN11 SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H PDG PDB PDA PDSEL SINKEN BLHOLD
+ SLG3 SLB3 SLA3 BL3 VDD VPP VI VSS otp_coldrv
xcd4 DIN4 DIN12 SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H PDG PDB PDA PDSEL SINKEN BLHOLD
+ SLG4 SLB4 SLA4 BL4 VDD VPP VI VSS otp_coldrv
xcd5 DIN5 DIN13 SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H PDG PDB PDA PDSEL SINKEN BLHOLD
+ SLG5 SLB5 SLA5 BL5 VDD VPP VI VSS otp_coldrv
xcd6 DIN6 DIN14 SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H PDG PDB PDA PDSEL SINKEN BLHOLD
+ SLG6 SLB6 SLA6 BL6 VDD VPP VI VSS otp_coldrv
xcd7 DIN7 DIN15 SLHIB_H VISEL_H LVI_H BLVI_H RDAB_H RDBB_H PDG PDB PDA PDSEL SINKEN BLHOLD
+ SLG7 SLB7 SLA7 BL7 VDD VPP VI VSS otp_coldrv

* Column control lines across the eight drivers, about 90 um of Metal2. Estimate until drawn.
cwslhibh SLHIB_H VSS 14f
cwviselh VISEL_H VSS 14f
cwlvih LVI_H VSS 14f
cwblvih BLVI_H VSS 14f
cwrdabh RDAB_H VSS 14f
cwrdbbh RDBB_H VSS 14f
cwblprebh BLPREB_H VSS 14f
cwpdg PDG VSS 14f
cwpdb PDB VSS 14f
cwpda PDA VSS 14f
cwpdsel PDSEL VSS 14f
cwsinken SINKEN VSS 14f
cwblhold BLHOLD VSS 14f

* ARRAY
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 SLG0 SLB0 SLA0 BLPREB_H ISO DLPREB LOADB SAENB DOUT0 VDD VPP VSS hulotp_col0
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL1 SLG1 SLB1 SLA1 BLPREB_H ISO DLPREB LOADB SAENB DOUT1 VDD VPP VSS hulotp_col1
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL2 SLG2 SLB2 SLA2 BLPREB_H ISO DLPREB LOADB SAENB DOUT2 VDD VPP VSS hulotp_col2
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL3 SLG3 SLB3 SLA3 BLPREB_H ISO DLPREB LOADB SAENB DOUT3 VDD VPP VSS hulotp_col3
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL4 SLG4 SLB4 SLA4 BLPREB_H ISO DLPREB LOADB SAENB DOUT4 VDD VPP VSS hulotp_col4
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL5 SLG5 SLB5 SLA5 BLPREB_H ISO DLPREB LOADB SAENB DOUT5 VDD VPP VSS hulotp_col5
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL6 SLG6 SLB6 SLA6 BLPREB_H ISO DLPREB LOADB SAENB DOUT6 VDD VPP VSS hulotp_col6
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL7 SLG7 SLB7 SLA7 BLPREB_H ISO DLPREB LOADB SAENB DOUT7 VDD VPP VSS hulotp_col7

* Control lines across the eight columns. Estimate until drawn.
cwiso ISO VSS 20f
cwdlpreb DLPREB VSS 20f
cwloadb LOADB VSS 20f
cwsaenb SAENB VSS 20f
.ends hulotp
