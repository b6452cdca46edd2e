* ---------------------------------------------------------------------------
* mt_section.spice  complex gm-C section, I and Q nodes
* ---------------------------------------------------------------------------
* The I node's g_t inputs are crossed (OUTN_Q, OUTP_Q), so a positive
* frequency (Q lagging I) sees +g_t/C and the image sees -g_t/C.

.subckt mt_section VDD VSS VBN VBNB VCM INP_I INN_I INP_Q INN_Q
+ OUTP_I OUTN_I OUTP_Q OUTN_Q cside=57.7u

* transconductors
XI  VDD VSS VBN VBNB VCM INP_I INN_I OUTN_Q OUTP_Q OUTP_I OUTN_I CM_I CM_I mt_gm
XQ  VDD VSS VBN VBNB VCM INP_Q INN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q CM_Q CM_Q mt_gm

* floating capacitors, anti-parallel halves of 5 pF
* Each half is four units of cside/2 square, as drawn in the interleaved
* unit array of layout/mt_core.tcl.
XCI1A OUTP_I OUTN_I cap_cmim w={cside/2} l={cside/2} m=1
XCI1B OUTP_I OUTN_I cap_cmim w={cside/2} l={cside/2} m=1
XCI1C OUTP_I OUTN_I cap_cmim w={cside/2} l={cside/2} m=1
XCI1D OUTP_I OUTN_I cap_cmim w={cside/2} l={cside/2} m=1
XCI2A OUTN_I OUTP_I cap_cmim w={cside/2} l={cside/2} m=1
XCI2B OUTN_I OUTP_I cap_cmim w={cside/2} l={cside/2} m=1
XCI2C OUTN_I OUTP_I cap_cmim w={cside/2} l={cside/2} m=1
XCI2D OUTN_I OUTP_I cap_cmim w={cside/2} l={cside/2} m=1
XCQ1A OUTP_Q OUTN_Q cap_cmim w={cside/2} l={cside/2} m=1
XCQ1B OUTP_Q OUTN_Q cap_cmim w={cside/2} l={cside/2} m=1
XCQ1C OUTP_Q OUTN_Q cap_cmim w={cside/2} l={cside/2} m=1
XCQ1D OUTP_Q OUTN_Q cap_cmim w={cside/2} l={cside/2} m=1
XCQ2A OUTN_Q OUTP_Q cap_cmim w={cside/2} l={cside/2} m=1
XCQ2B OUTN_Q OUTP_Q cap_cmim w={cside/2} l={cside/2} m=1
XCQ2C OUTN_Q OUTP_Q cap_cmim w={cside/2} l={cside/2} m=1
XCQ2D OUTN_Q OUTP_Q cap_cmim w={cside/2} l={cside/2} m=1

* common-mode Miller capacitors, 0.5 pF from each output to its load gates
* The load gates (CM_I, CM_Q) carry no differential signal, so the filter
* still sees 0.5 pF a node. Taken to VSS, the capacitors left the loop's
* two poles, outputs and load gates, a few MHz apart, and the I and Q loops
* oscillated together (design note 28).
XGPI OUTP_I CM_I cap_cmim w=18.2u l=18.2u m=1
XGNI OUTN_I CM_I cap_cmim w=18.2u l=18.2u m=1
XGPQ OUTP_Q CM_Q cap_cmim w=18.2u l=18.2u m=1
XGNQ OUTN_Q CM_Q cap_cmim w=18.2u l=18.2u m=1

.ends mt_section
