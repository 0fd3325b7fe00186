* ewa_vco_wiring: capacitance that the drawn core adds to one VCO, for benches of a lone VCO (not a drawn device)
.subckt ewa_vco_wiring tp tn gap gan gbp gbn gcp gcn tail vtune vdd vss

* Read off the extraction of an inner VCO of the drawn core, one side, rounded to 1 fF.
* Benches that hold the whole core simulate the extraction itself and need none of this.

* tank lines
CTP tp vss 70f
CTN tn vss 70f
CTT tp tn 33f
CTPD tp vdd 11f
CTND tn vdd 11f
* the 72 um pair added about 3 fF to each tank node, most of it on unnamed nets near
* the pair, taken here as tank to tail
CTPS tp tail 16f
CTNS tn tail 16f

* bank A gate nodes: MIM plate fringe to the tank, finger poly to source and drain
CAPT gap tp 89f
CANT gan tn 89f
CAPV gap vtune 72f
CANV gan vtune 72f
CAPD gap vdd 76f
CAND gan vdd 76f
CAPS gap vss 8f
CANS gan vss 8f

* bank B
CBPT gbp tp 174f
CBNT gbn tn 174f
CBPV gbp vtune 90f
CBNV gbn vtune 90f
CBPD gbp vdd 83f
CBND gbn vdd 83f
CBPS gbp vss 14f
CBNS gbn vss 14f

* bank C
CCPT gcp tp 120f
CCNT gcn tn 120f
CCPV gcp vtune 49f
CCNV gcn vtune 49f
CCPD gcp vdd 60f
CCND gcn vdd 60f
CCPS gcp vss 16f
CCNS gcn vss 16f
.ends ewa_vco_wiring
