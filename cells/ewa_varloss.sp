* ewa_varloss: estimated varactor loss of one VCO tank, a differential resistor (not a drawn device)
.subckt ewa_varloss p n

* The kit's varactor model has no channel resistance and Magic's C-only extraction shows no
* poly gate resistance, so both are added here as one resistor across the tank. It is a
* bound: every finger is taken as inverted at 0.3 V of overdrive, at 2.44 GHz.

* finger, 5/0.15 um pfet_01v8 contacted at both gate ends
.param freq = 2.44e9
.param wf = 5e-6 lf = 0.15e-6
.param cf = 6.8e-15
.param mobility = 70e-4 cox = 8.4e-3 overdrive = 0.3
.param rsheet = 48

* banks of ewa_vco, one side: fingers and series MIM (2 fF/um2)
.param na = 212 cma = {2 * 22 * 22 * 2e-15}
.param nb = 216 cmb = {3 * 25.25 * 25.25 * 2e-15}
.param nc = 132 cmc = {2 * 25.7 * 25.7 * 2e-15}

* distributed channel and gate line, both seen from both ends, so a twelfth of each
.param rfinger = {lf / (12 * wf * mobility * cox * overdrive) + rsheet * (wf / lf) / 12}
.param omega = {2 * 3.14159265 * freq}

* each bank is cv in series with its MIM; its loss is omega^2 Cseries^2 Rseries
.param cva = {na * cf} cvb = {nb * cf} cvc = {nc * cf}
.param csa = {cva * cma / (cva + cma)} csb = {cvb * cmb / (cvb + cmb)} csc = {cvc * cmc / (cvc + cmc)}
.param gside = {omega * omega * (csa * csa * rfinger / na + csb * csb * rfinger / nb + csc * csc * rfinger / nc)}

* the two sides are in series across the tank
RLOSS p n {2 / gside}
.ends ewa_varloss
