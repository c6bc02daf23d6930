* the ota outputs have pins of their own, tied to OUTP and OUTN one level up, so that a probe can open both loops
.subckt lna VDD VSS INP INN OTAP OTAN OUTP OUTN VCM IB_LNA SETTLE PR_BIASP PR_BIASN
xota VDD_OTA VSS XP_OTA XN OTAP OTAN OUTP OUTN VCM IB_OTA VBL lna_ota
xls VDD_LS VSS OUTP OUTN LSP LSN VBL level_shift

* supply and bias currents of the ota and the followers are read from 0 V sources,
* because an extracted leaf renames its devices
vota VDD VDD_OTA 0
vib IB_LNA IB_OTA 0
vls VDD VDD_LS 0

* the pair's gate current out of XP, and the input offset of the start-up bench's offset run
vos XP XP_OTA 0

xcaps INP INN XP XN OUTP OUTN VSS lna_caps

* pseudo-resistors, five balanced elements from each x to the opposite follower
* while SETTLE is high each midpoint is held at that follower, so that the replica settles with it
xrp1 XP MP1 LSN VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrp2 MP1 MP2 LSN VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrp3 MP2 MP3 LSN VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrp4 MP3 MP4 LSN VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrp5 MP4 LSN LSN VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrn1 XN MN1 LSP VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrn2 MN1 MN2 LSP VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrn3 MN2 MN3 LSP VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrn4 MN3 MN4 LSP VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res
xrn5 MN4 LSP LSP VDD VSS PR_BIASP PR_BIASN SETTLE pseudo_res

* settle switches across the same pairs; xp to lsp would close a positive loop
* each x side goes through a 0 V source, whose current is the switch's leakage into x,
* because an extracted switch renames its device
vsp XP SXP 0
vsn XN SXN 0
xsp SXP LSN SETTLE VSS settle_switch
xsn SXN LSP SETTLE VSS settle_switch

* estimated loads of the wiring between the leaves, which is not drawn; lna_caps carries only the wiring inside the array
cwlsp LSP VSS 5f
cwlsn LSN VSS 5f
cwmp1 MP1 VSS 1f
cwmp2 MP2 VSS 1f
cwmn1 MN1 VSS 1f
cwmn2 MN2 VSS 1f
cwmp3 MP3 VSS 1f
cwmn3 MN3 VSS 1f
cwmp4 MP4 VSS 1f
cwmn4 MN4 VSS 1f

* x routes to the ota gates, the first elements and the settle switches, about 150 um at 65 to 75 aF/um
cwxp XP VSS 10f
cwxn XN VSS 10f

* one crossing of each output route, which adds as much to cf as it takes, so x keeps the array's net 0.32 fF
cwxpon XP OUTN 0.05f
cwxpop XP OUTP 0.05f
cwxnop XN OUTP 0.05f
cwxnon XN OUTN 0.05f
.ends
