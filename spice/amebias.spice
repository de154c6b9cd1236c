* amebias top level

* Self-heating of the bias junctions and of the stage. The null bench holds the swept stage at its
* bias-point temperature with stage_selft = 0, and make heat turns bias_selft off.
.param bias_selft=1 stage_selft=1 stage_dtemp=0

.subckt amebias VDD VDDD VSS IREF PD TM RFIN RFOUT VRX ATEST
XL VDD VDDD VSS IREF PD TM RFIN RFOUT VRX ATEST a_r a_r b_r0 b_r0 IREF ve ve amebias_loops
.ends amebias

* The same circuit with each feedback loop brought out as a pair of ports: the node that drives the
* loop and the amplifier input that senses it. The stab bench opens them there.
.subckt amebias_loops VDD VDDD VSS IREF PD TM RFIN RFOUT VRX ATEST
+ A_R A_R_SENSE B_R0 B_R0_SENSE IREF_SENSE VE VE_SENSE

* CONTROL
XCTRL PD TM en_l tm_l VDDD VSS ctrl
XLSEN en_l EN ENB VDD VSS lshift
XLSTM tm_l TMH TMHB VDD VSS lshift

* REFERENCE
XREF IREF IREF_SENSE b_l b_c B_R0 mi md iba ibb ibs ibc EN ENB VDD VSS ref

* STACK A
XAMPA A_R_SENSE a_l pa iba EN ENB VDD VSS stack_amp
XBIASA pa a_l A_R ia1 VDD VDD stack_bias

* STACK B
* spare copies of the bank sit with drain at VDD and carry no current
XAMPB B_R0_SENSE b_l pb ibb EN ENB VDD VSS stack_amp
XBIASB pb b_rb VDD VDD md VDD stack_bias

XCORE a_l A_R b_l b_c B_R0 b_rb v3 VSS core

* CORRECTION AND OUTPUT
XMUL ia1 md mi ibc ibias EN ENB VDD VSS muldiv
XSERVO ibias VE_SENSE vb ibs EN ENB VDD VSS servo
XSTAGE RFIN RFOUT VRX vb VE VSS stage

* TEST MODE
XTG v3 ATEST TMH TMHB VDD VSS tgate

* WIRE LOADS
* Estimated routing between the blocks, about 20 fF per 100 um of minimum metal; removed net by net
* as blocks are drawn and extracted.
CWEN EN VSS 60f
CWENB ENB VSS 60f
CWTM TMH VSS 30f
CWTMB TMHB VSS 30f
CWPA pa VSS 20f
CWPB pb VSS 20f
CWMD md VSS 20f
CWMI mi VSS 20f
CWIA ia1 VSS 20f
CWIB ibias VSS 30f
CWVB vb VSS 50f
CWVE VE_SENSE VSS 30f
CWV3 v3 VSS 30f

.ends amebias_loops
