# ==============================================================================
# generate_bank_coarse.py       Writes circuits/bank_coarse.spice
# ==============================================================================
import sys

from esspel.generate_bank_fine import closing, opening

UNITS = 63

UNIT = """\
XC{k}_p   TP    A{k}   sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
XC{k}_n   TN    B{k}   sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09
XS{k}     A{k}   C{k}   B{k}   VSS   sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDa{k}    A{k}   C{k}   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDb{k}    B{k}   C{k}   VSS   VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUa{k}    A{k}   C{k}   IDLE  VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUb{k}    B{k}   C{k}   IDLE  VDD   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
"""


def netlist():
    lines = opening("bank_coarse", "C")
    lines += ["+ VDD VSS", "",
              "* Every code step switches exactly one unit, so a drift carry and band",
              "* search's last compare move the tank by one equal step. A binary bank",
              "* switched five bits at a carry and swung the tank by up to 170 MHz for",
              "* tens of nanoseconds while its large plates re-biased through 29 kOhm.",
              "*",
              "* Each unit is a MIM pair with an NMOS switch between the plates, a",
              "* minimum NMOS pull-down on each plate to ground and a minimum PMOS",
              "* pull-up on each plate to the idle rail, all gated by the code line, so",
              "* both plates are driven in both states. A closing unit pulls its plates",
              "* to ground at once, so the switch has full drive from the edge. In an",
              "* opening unit the PMOS pull-ups reach their threshold (idle rail less",
              "* about 0.45 V) before the switch reaches its own, so the channel charge",
              "* has a path to the idle rail as the switch turns off. The pull devices",
              "* are minimum size because their junctions add to the off-state",
              "* capacitance of all 63 units and lower the top band.",
              "*",
              "* The idle rail sits at 0.72 of VDD to keep the open switch's junctions",
              "* reverse biased on the swing and the thin oxide under 1.95 V at ff_cold.",
              "",
              "* ------------------------------------------------------------------------------",
              "* Idle plate rail",
              "* ------------------------------------------------------------------------------",
              "* 1.41 um resistors, 276 uA at tt: about 1.3 kOhm beside 3.2 pF. An",
              "* opening unit's channel charge and the oscillator's start kick move the",
              "* rail, and every open plate with it, so the phase they cost goes as the",
              "* rail's resistance. At 5 kOhm the rail took about 45 ns to settle.",
              "XRidle_top    VDD   IDLE  VSS   sky130_fd_pr__res_xhigh_po_1p41 l=1.25",
              "XRidle_bottom IDLE  VSS   VSS   sky130_fd_pr__res_xhigh_po_1p41 l=3.175",
              "XCidle        IDLE  VSS         sky130_fd_pr__cap_mim_m3_1 w=40 l=40",
              "",
              "* ------------------------------------------------------------------------------",
              "* Units",
              "* ------------------------------------------------------------------------------",
              "* XS: 40 um switch for a unit Q above 100",
              "* XDa, XDb: minimum pull-downs, which only hold the closed plates at ground",
              "* XUa, XUb: minimum PMOS pull-ups, l = 0.5 um so that the open plates'",
              "* swing leaks little through them to the idle rail"]
    return closing(lines, UNIT)


if __name__ == "__main__":
    sys.stdout.write(netlist())
