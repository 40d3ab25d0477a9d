.subckt husmo_cascode OUT SUM VC VSS
xmc OUT VC SUM VSS sg13_lv_nmos w=40u l=2u as=19.2p ad=19.2p ps=81u pd=81u
.ends husmo_cascode
