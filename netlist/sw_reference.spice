* sw_reference: bias, reference buffer, ladder and trim selector; DRIVE is the buffer output,
* which the core ties to T8 and the loop testbench opens
.subckt sw_reference VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12
+ T13 T14 T15 DRIVE VDD VSS

* resistor-referenced bias
xvtoi VDD VSS VR VREF PB NBA sw_opamp
xbias VDD VSS PB VR NB NBA T15 T1 S0 S32 sw_bias

* reference buffer on the ladder centre
xbuffer VDD VSS VREF SENSE DRIVE NBA sw_opamp

* ladder, trim string and trim selector
xladder VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16
+ S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 sw_ladder
xselect VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 SENSE T8 sw_trim_select

* estimated wire loads, tap wires of about 60 um from ladder to comparators
ct1 T1 VSS 6f
ct2 T2 VSS 6f
ct3 T3 VSS 6f
ct4 T4 VSS 6f
ct5 T5 VSS 6f
ct6 T6 VSS 6f
ct7 T7 VSS 6f
ct8 T8 VSS 6f
ct9 T9 VSS 6f
ct10 T10 VSS 6f
ct11 T11 VSS 6f
ct12 T12 VSS 6f
ct13 T13 VSS 6f
ct14 T14 VSS 6f
ct15 T15 VSS 6f
cvref VREF VSS 20f
csense SENSE VSS 10f
cdrive DRIVE VSS 5f

* starting point for the operating point, from the reference's own solution at tt; with the array
* attached, Newton iteration and gmin stepping do not converge, and the transient operating point
* needs these bias and op-amp nodes to start near their solution
.nodeset v(T1)=0.757 v(T2)=0.777 v(T3)=0.798 v(T4)=0.818 v(T5)=0.838 v(T6)=0.858
.nodeset v(T7)=0.879 v(T8)=0.899 v(T9)=0.919 v(T10)=0.939 v(T11)=0.959 v(T12)=0.979
.nodeset v(T13)=0.998 v(T14)=1.018 v(T15)=1.038 v(NB)=0.700 v(NBA)=0.640 v(PB)=0.618
.nodeset v(SENSE)=0.899 v(VR)=0.901 v(xbias.filter1)=0.618 v(xbias.filter2)=0.618 v(xbias.filter3)=0.618 v(xbias.pb_filtered)=0.618
.nodeset v(xbias.ref_top)=0.901 v(xbias.sense1)=0.901 v(xbias.sense2)=0.901 v(xbias.sense3)=0.901 v(xbias.start_gate)=0.028 v(xbuffer.miller)=1.063
.nodeset v(xbuffer.mirror)=1.137 v(xbuffer.stage1)=1.063 v(xbuffer.tail)=0.361 v(xvtoi.miller)=1.087 v(xvtoi.mirror)=1.136 v(xvtoi.stage1)=1.087
.nodeset v(xvtoi.tail)=0.362
.ends sw_reference
