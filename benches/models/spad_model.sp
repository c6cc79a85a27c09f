* ------------------------------------------------------------------
* spad_model.sp   SPAD bench model with avalanche latching
* ------------------------------------------------------------------

.subckt spad_model K A tphoton=1 cj=30f vbd=10 rs=1k ilatch=40u

* junction and routing capacitance
CJ    K   A   {cj}

* avalanche branch
RS    K   ks  {rs}
SAV   ks  kv  ctl 0 avalanche
VBD   kv  A   {vbd}

* A photon pulse closes the switch, and the avalanche current holds it closed
* until it falls below ilatch. A photon time past the end of the run leaves
* the SPAD idle.
VPH   ph  0   PULSE(0 1 {tphoton} 5p 5p 20p 1)
BCTL  ctl 0   V = 3*v(ph) + 0.5*i(VBD)/{ilatch}

.model avalanche sw vt=1 vh=0.5 ron=1 roff=1e13

.ends spad_model
