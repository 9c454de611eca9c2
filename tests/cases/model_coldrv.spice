* A reduced column driver for the tests of the read-path cuts: the SLG pull-down and its
* stack, a pull-up stack, and the BL hold and pass.
.subckt otp_coldrv D0 D1 PDG PDSEL SLHIB_H BLHOLD LVI_H SLG SLB SLA BL VDD VPP VI VSS
XMPD0 d0l D0 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPUG1 pg1 SLHIB_H VPP VPP sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPUG3 SLG d0l pg1 VPP sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMPDG1 SLG PDG VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPDG2 SLG PDSEL qg1 VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPDG3 qg1 d0l VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPDB1 SLB PDG VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMHD BL BLHOLD VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XMBP2 BL LVI_H b1 VSS sg13_hv_nmos w=3u l=0.6u ng=1 m=1
XMBP4 b1 d0l VI VSS sg13_hv_nmos w=3u l=0.6u ng=1 m=1
XCKD0L VPP d0l cap_cmim w=5u l=5u m=1
.ends
