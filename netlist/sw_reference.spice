* sw_reference: bias, reference buffer and trim selector around the ladder of sw_array; DRIVE is
* the buffer output, which the core ties to T8 and the loop testbench opens
.subckt sw_reference VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 T1 T8 T15 S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10
+ S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 S32 DRIVE VDD
+ VSS

* resistor-referenced bias
xvtoi VDD VSS VR VREF PB NBA sw_opamp
xbias VDD VSS PB VR NB NBA T15 T1 S0 S32 sw_bias

* reference buffer on the ladder centre
xbuffer VDD VSS VREF SENSE DRIVE NBA sw_opamp

* trim selector
xselect VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 SENSE T8 sw_trim_select

* estimated wire loads
cvref VREF VSS 20f
csense SENSE VSS 10f
cdrive DRIVE VSS 5f

* starting point for the operating point, from the reference's own solution at tt; with the array
* attached, Newton iteration and gmin stepping do not converge, and the transient operating point
* needs these bias and op-amp nodes to start near their solution
.nodeset v(T1)=0.757 v(T8)=0.899 v(T15)=1.038 v(NB)=0.700 v(NBA)=0.640 v(PB)=0.618
.nodeset v(SENSE)=0.899 v(VR)=0.901 v(xbias.filter1)=0.618 v(xbias.filter2)=0.618 v(xbias.filter3)=0.618 v(xbias.pb_filtered)=0.618
.nodeset v(xbias.ref_top)=0.901 v(xbias.sense1)=0.901 v(xbias.sense2)=0.901 v(xbias.sense3)=0.901 v(xbias.start_gate)=0.028 v(xbuffer.miller)=1.063
.nodeset v(xbuffer.mirror)=1.137 v(xbuffer.stage1)=1.063 v(xbuffer.tail)=0.361 v(xvtoi.miller)=1.087 v(xvtoi.mirror)=1.136 v(xvtoi.stage1)=1.087
.nodeset v(xvtoi.tail)=0.362
.ends sw_reference
