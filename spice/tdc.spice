* ---------------------------------------------------------------------------
* tdc.spice: 32-slice flash delay-line TDC
* ---------------------------------------------------------------------------

.subckt tdc fb ref
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ VDD VSS

* ------------------------------------------------------------- delay line
* Two complementary rails. Each slice inverts both and swaps them, so
* the sampler of every slice sees a rising edge on its plus input and a
* falling one on its minus input. The end elements give slice 31 the load
* of a further slice.
xsplit    fb      rise0   fall0   VDD VSS tdc_split
xslice0   rise0   fall0   rise1   fall1   strobe q0   VDD VSS tdc_slice
xslice1   rise1   fall1   rise2   fall2   strobe q1   VDD VSS tdc_slice
xslice2   rise2   fall2   rise3   fall3   strobe q2   VDD VSS tdc_slice
xslice3   rise3   fall3   rise4   fall4   strobe q3   VDD VSS tdc_slice
xslice4   rise4   fall4   rise5   fall5   strobe q4   VDD VSS tdc_slice
xslice5   rise5   fall5   rise6   fall6   strobe q5   VDD VSS tdc_slice
xslice6   rise6   fall6   rise7   fall7   strobe q6   VDD VSS tdc_slice
xslice7   rise7   fall7   rise8   fall8   strobe q7   VDD VSS tdc_slice
xslice8   rise8   fall8   rise9   fall9   strobe q8   VDD VSS tdc_slice
xslice9   rise9   fall9   rise10  fall10  strobe q9   VDD VSS tdc_slice
xslice10  rise10  fall10  rise11  fall11  strobe q10  VDD VSS tdc_slice
xslice11  rise11  fall11  rise12  fall12  strobe q11  VDD VSS tdc_slice
xslice12  rise12  fall12  rise13  fall13  strobe q12  VDD VSS tdc_slice
xslice13  rise13  fall13  rise14  fall14  strobe q13  VDD VSS tdc_slice
xslice14  rise14  fall14  rise15  fall15  strobe q14  VDD VSS tdc_slice
xslice15  rise15  fall15  rise16  fall16  strobe q15  VDD VSS tdc_slice
xslice16  rise16  fall16  rise17  fall17  strobe q16  VDD VSS tdc_slice
xslice17  rise17  fall17  rise18  fall18  strobe q17  VDD VSS tdc_slice
xslice18  rise18  fall18  rise19  fall19  strobe q18  VDD VSS tdc_slice
xslice19  rise19  fall19  rise20  fall20  strobe q19  VDD VSS tdc_slice
xslice20  rise20  fall20  rise21  fall21  strobe q20  VDD VSS tdc_slice
xslice21  rise21  fall21  rise22  fall22  strobe q21  VDD VSS tdc_slice
xslice22  rise22  fall22  rise23  fall23  strobe q22  VDD VSS tdc_slice
xslice23  rise23  fall23  rise24  fall24  strobe q23  VDD VSS tdc_slice
xslice24  rise24  fall24  rise25  fall25  strobe q24  VDD VSS tdc_slice
xslice25  rise25  fall25  rise26  fall26  strobe q25  VDD VSS tdc_slice
xslice26  rise26  fall26  rise27  fall27  strobe q26  VDD VSS tdc_slice
xslice27  rise27  fall27  rise28  fall28  strobe q27  VDD VSS tdc_slice
xslice28  rise28  fall28  rise29  fall29  strobe q28  VDD VSS tdc_slice
xslice29  rise29  fall29  rise30  fall30  strobe q29  VDD VSS tdc_slice
xslice30  rise30  fall30  rise31  fall31  strobe q30  VDD VSS tdc_slice
xslice31  rise31  fall31  rise32  fall32  strobe q31  VDD VSS tdc_slice
xendrise  rise32  open_rise VDD VSS tdc_delay
xendfall  fall32  open_fall VDD VSS tdc_delay

* ------------------------------------------------------------- strobe path
* ref enters through its own tdc_split, so both pins carry the same load
* and the input buffers cancel. The falling rail, nine line elements and
* the driver give a strobe that rises with ref. The element hung on ref4
* delays the strobe by about half an LSB at every corner, which brings the
* centre of code 16 to zero lead.
xsplitref ref     ref_rise ref_fall VDD VSS tdc_split
xrefload  ref_rise ref_open VDD VSS tdc_delay
xref1     ref_fall ref1     VDD VSS tdc_delay
xref2     ref1     ref2     VDD VSS tdc_delay
xref3     ref2     ref3     VDD VSS tdc_delay
xref4     ref3     ref4     VDD VSS tdc_delay
xtrim     ref4     trim_open VDD VSS tdc_delay
xref5     ref4     ref5     VDD VSS tdc_delay
xref6     ref5     ref6     VDD VSS tdc_delay
xref7     ref6     ref7     VDD VSS tdc_delay
xref8     ref7     ref8     VDD VSS tdc_delay
xref9     ref8     ref9     VDD VSS tdc_delay
xdriver   ref9     strobe   VDD VSS tdc_strobe_driver

.ends tdc
