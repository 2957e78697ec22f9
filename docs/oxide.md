# Oxide stress: what still exceeds the 3.3 V rating, and why

HV oxide (sg13_hv) is rated 3.3 V VGS for L of at least 0.6 um (NMOS) and 0.5 um (PMOS).
`make oxide` runs one chain-like run at ff_hot (vdd 3.6 V, 85 C, benches/oxide.spice: frames
(250, 100) pA, pixel A overexposed at 3 nA, then (175, 175) pA) with every node saved, and prints
each MOS device's largest |VGS|, |VGD| and |VGB| over the run (tools/oxide.py). Figures below are
from that run on the schematic (before the core was put back extracted) and from
benches/ls_block.spice (signoff sim, schematic), 2026-12-24.

- rst and tx are driven by fpd_lsh, a cascoded driver on vrg = 3.6 V whose cascodes sit at
  vrd = 2.0 V (NMOS) and vddd (PMOS): with all supplies up no oxide of it sees more than 2.30 V
  at ff_hot (2.41 V at tt, 2.52 V at ss_cold); its row line stays within 1 mV of vrg. While vrg
  is up and vddd is still absent, its three PMOS cascodes see the full 3.6 V: power vddd no
  later than vrg.
- 148 of 341 devices exceed 3.3 V at ff_hot, none in fpd_lsh:
  - 114 in the twelve fpd_ls shifters on vdd: vdd is 3.6 V at the top of its range, so their
    latch PMOS, output inverters and MOS capacitors see 3.6 V, and the latch nodes' undershoot
    on a falling edge takes them to 3.81 V.
  - 25 by |VGB| only (3.60-3.62 V, with |VGS| and |VGD| at or under 3.29 V): the SC stage's
    switches, three hold-switch NMOS, the pixels' M_rst and M_tx and the sinks' enables, whose
    gate sits at vdd or vrg over an inverted channel at 0.8-2 V (the body is screened, so the
    oxide carries about the gate-to-channel voltage).
  - 9 by |VGS| or |VGD|: hold-switch and test-switch PMOS off (gate at vdd) with the bus at 0 V
    between rows, the pixels' M_sel as sel rises over a bus at 0 V, and A's signal hold NMOS
    (3.49 V) with the bus pulled to 0.13 V by the overexposed pixel.
  All of these come from vdd = 3.6 V; at 3.3 V they sit at or under the rating.
- The overexposed photodiode (FC-5) falls to -0.25 V, yet tx - pd_a stays at or under 2.54 V and
  spends no time above 3.3 V: as tx rises past pd + Vth the channel ties the photodiode to the
  floating diffusion within the edge (bench photodiode model).
