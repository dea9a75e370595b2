# Ribclock-fll core layout

import glob
import os
import re
import sys

from collections import namedtuple
from itertools import combinations

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/rcf_core.gds")
PNG = os.path.join(ROOT, "build/layout/rcf_core.png")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Bends of the drawn resistors that are folded
BENDS = {
    "xrdp": 13, "xrdn": 13, "xota.XBCR": 5, "xota.XBPR": 3,
    "xota.XRB1": 15, "xota.XRB2": 15, "xota.XRS1": 7, "xota.XRS2": 7,
    "xtrim.XHP": 89, "xtrim.XHN": 89,
}

# Nets labelled for probing, with the net they name
PROBES = {"xp": "xfilter.xp", "xn": "xfilter.xn", "ap": "ap", "an": "an", "sp": "sp", "sn": "sn",
          "tp": "xtrim.tp", "tn": "xtrim.tn"}
PROBES.update({f"{side}{bit}": f"xfilter.{side}{bit}" for side in ("bp", "bn") for bit in range(5)})

# Placement, left to right, each transistor with the place of its gate stub (um
# from the left end of its gate bar); a name ending in /2 is half of that device,
# +N leaves N um of extra space and @X moves on to x = X. The 1.02 um gap in the
# PMOS row matches the extra width of the two-finger summing-node switches, so
# that the rows stay in step to the right of them. The fine trim's reset switch
# for tp and its drivers follow, bit by bit under their plates in the top band,
# then the reset switch for tn. Their offsets keep their spines clear of the
# OTA's spines that cross the rows there.
NMOS_ROW = """
    xfilter.XI1N:0.2 xfilter.XT2N:0.2 xfilter.XC2N:0.2 xfilter.XK1N:0.2 xfilter.XK2N:0.15
    xfilter.XT3N:0.3 +1 xfilter.XC3N:0.2 xfilter.XDPN:0.55 xfilter.XDNN:0.655
    xdemod.XI1N:0.2 xdemod.XT2N:0.2 xdemod.XC2N:0.2 xdemod.XK1N:0.2 xdemod.XK2N:0.2
    xdemod.XT3N:0.35 xdemod.XC3N:0.2 xdemod.XGSN:0.2 xdemod.XGCN:0.15
    xdemod.XSPP:0.8 xdemod.XSNP:1.45 xdemod.XSPN:0.95 xdemod.XSNN:1.65
    xssp:0.2 xssn:0.2 xrbn:0.2 xrcn:0.2 xota.XIC1:0.2 xota.XIC3:0.2 xota.XIC4:0.2 xota.XIC2:0.2
    xota.XENA:0.2 xota.XENC:0.2 xota.XCHA:0.2 xota.XCHC:0.2 xota.XRSA:0.2 xota.XRSC:0.2
    xota.XPD2:0.2 xota.XPD3:0.2 xota.XBNR:1 xota.XBPN:0.95 xota.XBCD:0.7 xota.XB7D:0.45
    xota.XFS1/2:2.7 xota.XFS2/2:2.5 xota.XFS2/2:2.95 xota.XFS1/2:3.2
    xota.XOC1:0.2 xota.XOC4:0.2 xota.XOC3:0.2 xota.XOC2:0.2 xota.XNC1:2.7 xota.XNC2:2.7
    xota.XREN:0.2 xota.XET:1.3 xota.XEA:1.3 xota.XEB:1.15
    xota.XON1:2.55 xota.XON2:2.3 xota.XGRA:0.2 xota.XGRB:0.2 xota.XPD7:0.2 xota.XPD8:0.2 xsoen:0.45
    @179.5 xtrim.XR1N:0.2 +0.62 xtrim.XR2N:0.2 +0.62 xtrim.XSTPN:0.2 +0.62 xtrim.XL8N:0.2 +0.62 xtrim.XP8N:0.2 +0.62 xtrim.XQ8N:0.2
    +1.3 xtrim.XL7N:0.2 +0.62 xtrim.XP7N:0.2 +0.62 xtrim.XQ7N:0.2
    @trim.6+1.7 xtrim.XL6N:0.2 +0.62 xtrim.XP6N:0.2 +0.62 xtrim.XQ6N:0.2
    @trim.5+1.6 xtrim.XL5N:0.2 +0.62 xtrim.XP5N:0.2 +0.62 xtrim.XQ5N:0.2
    @trim.4+2.9 xtrim.XL4N:0.2 +0.62 xtrim.XP4N:0.2 +0.62 xtrim.XQ4N:0.2
    @trim.3+2.5 xtrim.XL3N:0.2 +0.62 xtrim.XP3N:0.2 +0.62 xtrim.XQ3N:0.2
    @trim.2+3.3 xtrim.XL2N:0.2 +0.62 xtrim.XP2N:0.2 +0.62 xtrim.XQ2N:0.2
    @trim.1+1.9 xtrim.XL1N:0.2 +0.62 xtrim.XP1N:0.2 +0.62 xtrim.XQ1N:0.2
    @trim.0+1.7 xtrim.XL0N:0.2 +0.62 xtrim.XP0N:0.2 +0.62 xtrim.XQ0N:0.2
    +0.62 xtrim.XSTNN:0.2
""".split()
PMOS_ROW = """
    xfilter.XI1P:0.2 xfilter.XT2P:0.2 xfilter.XC2P:0.2 xfilter.XK1P:0.2 xfilter.XK2P:0.2
    xfilter.XT3P:0.45 xfilter.XC3P:0.45 xfilter.XDPP:1.95 xfilter.XDNP:2.2
    xdemod.XI1P:0.2 xdemod.XT2P:0.2 xdemod.XC2P:0.2 xdemod.XK1P:0.2 xdemod.XK2P:0.2
    xdemod.XT3P:0.55 xdemod.XC3P:0.45 xdemod.XGSP:2 xdemod.XGCP:1.95
    +1.02 xrbp:0.2 xrcp:0.25 xota.XENB:0.2 xota.XEND:0.2 xota.XCHB:0.2 xota.XCHD:0.2
    xota.XRSB:0.2 xota.XRSD:0.2 xota.XPD1:0.2
    xota.XBD:3.4 xota.XBN:1.2 xota.XBC:0.65 xota.XB7:1.3 xota.XBPD:0.35 xota.XIT:5.45
    xota.XIP1/2:0.8 xota.XIP2/2:0.8 xota.XIP2/2:0.8 xota.XIP1/2:0.8
    xota.XTS1:1.3 xota.XTS2:1.3 xota.XTM1:1.3 xota.XTM2:1.3 xota.XPC1:0.8 xota.XPC2:0.8
    xota.XPD4:0.2 xota.XPD5:0.2 xota.XPD6:0.2 xota.XED1:0.6 xota.XED2:0.6 xota.XREP:0.2
    xota.XOP1:1.25 xota.XOP2:1.25 xsoep:0.95
    @179.19 xtrim.XR1P:0.2 xtrim.XR2P:0.2 xtrim.XSTPP:0.2 xtrim.XL8P:0.2 xtrim.XP8P:0.2 xtrim.XQ8P:0.2
    +0.68 xtrim.XL7P:0.2 xtrim.XP7P:0.2 xtrim.XQ7P:0.2
    @trim.6+1.39 xtrim.XL6P:0.2 xtrim.XP6P:0.2 xtrim.XQ6P:0.2
    @trim.5+1.29 xtrim.XL5P:0.2 xtrim.XP5P:0.2 xtrim.XQ5P:0.2
    @trim.4+2.59 xtrim.XL4P:0.2 xtrim.XP4P:0.2 xtrim.XQ4P:0.2
    @trim.3+2.19 xtrim.XL3P:0.2 xtrim.XP3P:0.2 xtrim.XQ3P:0.2
    @trim.2+2.99 xtrim.XL2P:0.2 xtrim.XP2P:0.2 xtrim.XQ2P:0.2
    @trim.1+1.59 xtrim.XL1P:0.2 xtrim.XP1P:0.2 xtrim.XQ1P:0.2
    @trim.0+1.39 xtrim.XL0P:0.2 xtrim.XP0P:0.2 xtrim.XQ0P:0.2
    xtrim.XSTNP:0.2
""".split()
# Filter rppd slots right of the rhigh pair, left to right; "-" stays empty
FILTER_SLOTS = "XRP1 XRN1 XRN2 XRP2 XRN3 - XRP3 XRP4 XRN4 XRP5 XRN5".split()
# Resistors under the integrating capacitors, left to right
RES_BLOCK = "xrdp xrdn xota.XRB1 xota.XRB2 xota.XRS1 xota.XRS2 xota.XBCR xota.XBPR xota.XRZ1 xota.XRZ2 xdemod.XRD".split()
# Single capacitors beside the filter array, left to right
CAP_ROW = "xota.XCB1 xota.XCC1 xota.XCS1 xdemod.XCD xota.XCS2 xota.XCC2 xota.XCB2".split()

# Wiring, net by net. Channel 0 lies between the bottom band and the NMOS row,
# channel 1 between the rows and channel 2 above the PMOS row. Each net has a
# Metal3 track in the channels where it has stubs (counted from the bottom, "-"
# for none) and Metal4 spines as x/lowest/highest, where -1 is the bottom band
# and 3 the top band. No track of the OTA's ya, ga, ma and outp runs beside one
# of yb, gb, mb and outn, because a coupling between the two sides costs
# differential phase margin; cs lies between the outputs.
WIRES = """
    vdd               -  9 17   61.84/1/2 -21/-1/1
    vss               4  -  7   223.935/-1/2 -22/-1/0
    drv               -  0  0   1.725/1/2
    ref               -  - 19
    chop              -  3  3   62.705/1/2
    rst               -  1  0   57.495/1/2
    en                -  2  2   59.245/1/2
    ibias             - 14  3   86.005/1/2
    vicm              7  -  8   40.31/0/2
    vocm             20 24  -   trim.s-3.2/0/3

    xfilter.drvb      5 11  0   3.755/0/2
    xfilter.mid_p     6 10  0   7.215/0/2
    xfilter.mid_n     7 12  1   8.06/0/2
    xfilter.pre_p     5  4  0   13.235/0/2
    xfilter.pre_n     6  4  2   15.26/0/2
    xfilter.out_p     2 13  -   12.53/0/1
    xfilter.out_n     3 14  -   14.45/0/1
    ap                9  -  -   bank.centre-0.9/-1/0 trim.s+0.8/0/3
    an                3  -  -   bank.centre+1.9/-1/0 trim.s+4.35/0/3

    xdemod.refd       1  0 18   227.06/-1/2
    xdemod.refb       5  4  0   28.4/0/2
    xdemod.mid_p      6  5  1   30.43/0/2
    xdemod.mid_n      7  6  0   31.95/0/2
    xdemod.pre_p      8  7  2   37.95/0/2
    xdemod.pre_n     10  8  1   41.09/0/2
    xdemod.gate_s    11 10  -   39.085/0/1
    xdemod.gate_c    12 11  -   35.445/0/1

    sp               13  - 10   47.4/0/3
    sn                6  - 14   52.4/0/3
    outp             10 18 11   133/0/3 193.86/-1/2 213.26/-1/2
    outn             18 20 13   131/0/3 233.66/-1/2 244.76/-1/2

    rsti              8  4  -   45.05/0/1
    rstb              7  7  1   54.83/0/2
    xota.rst_a       13  7  -   69.46/0/1
    xota.rst_b       15  7  2   67.01/0/2
    xota.chop_a       7  5  -   64.98/0/1
    xota.chop_b      14  6  4   63.55/0/2
    xota.en_b        11  8  2   64.275/0/2
    xota.en_on       12 13  0   151.895/0/2
    xota.vb7         17 12 19   71.605/0/2
    xota.vbn         16 10  -   81.855/0/1
    xota.vcn          6 11  -   86.67/0/1
    xota.vcp          7 15  4   93.35/0/2
    xota.rcn         11  -  8   76.85/0/2
    xota.rcp          - 14 10   92.47/1/2
    xota.ts           - 14  -
    xota.g1           8  -  5   112.295/0/2
    xota.g2          10  -  6   115.575/0/2
    xota.fa          13 15  -   101.88/0/1
    xota.fb          11 16  -   103.29/0/1
    xota.ca           5  -  -
    xota.cb           6  -  -
    xota.ua           - 14  -
    xota.ub           - 15  -
    xota.ya           1 16  8   187.26/-1/2
    xota.yb           6 14 16   286.36/-1/2
    xota.ma           0  - 10   206.66/-1/2
    xota.mb           0  - 14   257.56/-1/2
    xota.ga           0  3  9   165.06/-1/2
    xota.gb           5 10 15   264.16/-1/2
    xota.cs           0  1 12   217.76/-1/2 238.16/-1/2
    xota.te           7  -  -
    xota.dm           8 15  3   152.74/0/2
    xota.dr           7 13  0   161.885/0/2

    trst              -  6  4   xtrim.XR1N.g/1/2
    xtrim.rb          8  7  5   xtrim.XR2N.g/0/2
    xtrim.rt         12  8  -   xtrim.XR2N.d+0.5/0/1
    xtrim.tp         15 22  -   trim.s-2/0/3
    xtrim.tn          1 23  -   trim.end+3.3/0/3
    tf8               -  2  0   xtrim.XL8N.g/1/2
    xtrim.lb8        14  5  2   xtrim.XP8N.g/0/2
    xtrim.pp8        11 12  -   trim.8+0.45/0/3
    xtrim.pn8         9 21  -   trim.8+1.1/0/3
    tf7               -  4  1   xtrim.XL7N.g/1/2
    xtrim.lb7        13  6  3   xtrim.XP7N.g/0/2
    xtrim.pp7         3 13  -   trim.7+0.45/0/3
    xtrim.pn7        17 15  -   trim.7+1.1/0/3
    tf6               -  2  0   xtrim.XL6N.g/1/2
    xtrim.lb6        14  5  2   xtrim.XP6N.g/0/2
    xtrim.pp6        11 12  -   trim.6+0.45/0/3
    xtrim.pn6         9 21  -   trim.6+1.1/0/3
    tf5               -  4  1   xtrim.XL5N.g/1/2
    xtrim.lb5        13  6  3   xtrim.XP5N.g/0/2
    xtrim.pp5         3 13  -   trim.5+0.45/0/3
    xtrim.pn5        17 15  -   trim.5+1.1/0/3
    tf4               -  2  0   xtrim.XL4N.g/1/2
    xtrim.lb4        14  5  2   xtrim.XP4N.g/0/2
    xtrim.pp4        11 12  -   trim.4+1.6/0/3
    xtrim.pn4         9 21  -   trim.4+2.3/0/3
    tf3               -  4  1   xtrim.XL3N.g/1/2
    xtrim.lb3        13  6  3   xtrim.XP3N.g/0/2
    xtrim.pp3         3 13  -   trim.3+0.45/0/3
    xtrim.pn3        17 15  -   trim.3+1.1/0/3
    tf2               -  2  0   xtrim.XL2N.g/1/2
    xtrim.lb2        14  5  2   xtrim.XP2N.g/0/2
    xtrim.pp2        11 12  -   trim.2+1.9/0/3
    xtrim.pn2         9 21  -   trim.2+2.6/0/3
    tf1               -  4  1   xtrim.XL1N.g/1/2
    xtrim.lb1        13  6  3   xtrim.XP1N.g/0/2
    xtrim.pp1         3 13  -   trim.1+0.45/0/3
    xtrim.pn1        17 15  -   trim.1+1.1/0/3
    tf0               -  2  0   xtrim.XL0N.g/1/2
    xtrim.lb0        14  5  2   xtrim.XP0N.g/0/2
    xtrim.pp0        11 12  -   trim.0+0.45/0/3
    xtrim.pn0         9 21  -   trim.0+1.1/0/3
"""

# Bank switches under their plates and the code buffers at the centre, in a
# stack of rows of their own. The NMOS buffers are spaced to the PMOS pitch, so
# that the gates of each pair line up.
BANK_NMOS = """
    @bank.p0-0.2 xfilter.XGP0N:0.2 @bank.p1-0.2 xfilter.XGP1N:0.2 @bank.p2-0.2 xfilter.XGP2N:0.2
    @bank.p3-0.2 xfilter.XGP3N:0.2 @bank.p4-0.8 xfilter.XGP4N/2:0.2 xfilter.XGP4N/2:0.2
    @bank.centre-9 xfilter.XT0AN:0.2 +0.62 xfilter.XT0BN:0.2 +0.62 xfilter.XT1AN:0.2 +0.62 xfilter.XT1BN:0.2
    +0.62 xfilter.XT2AN:0.2 +0.62 xfilter.XT2BN:0.2 +0.62 xfilter.XT3AN:0.2 +0.62 xfilter.XT3BN:0.2
    +0.62 xfilter.XT4AN:0.2 +0.62 xfilter.XT4BN:0.2
    @bank.n4-0.8 xfilter.XGN4N/2:0.2 xfilter.XGN4N/2:0.2 @bank.n3-0.2 xfilter.XGN3N:0.2
    @bank.n2-0.2 xfilter.XGN2N:0.2 @bank.n1-0.2 xfilter.XGN1N:0.2 @bank.n0-0.2 xfilter.XGN0N:0.2
""".split()
BANK_PMOS = """
    @bank.p0-0.51 xfilter.XGP0P:0.2 @bank.p1-0.51 xfilter.XGP1P:0.2 @bank.p2-0.51 xfilter.XGP2P:0.2
    @bank.p3-0.51 xfilter.XGP3P:0.2 @bank.p4-1.11 xfilter.XGP4P/2:0.2 xfilter.XGP4P/2:0.2
    @bank.centre-9.31 xfilter.XT0AP:0.2 xfilter.XT0BP:0.2 xfilter.XT1AP:0.2 xfilter.XT1BP:0.2
    xfilter.XT2AP:0.2 xfilter.XT2BP:0.2 xfilter.XT3AP:0.2 xfilter.XT3BP:0.2 xfilter.XT4AP:0.2 xfilter.XT4BP:0.2
    @bank.n4-1.11 xfilter.XGN4P/2:0.2 xfilter.XGN4P/2:0.2 @bank.n3-0.51 xfilter.XGN3P:0.2
    @bank.n2-0.51 xfilter.XGN2P:0.2 @bank.n1-0.51 xfilter.XGN1P:0.2 @bank.n0-0.51 xfilter.XGN0P:0.2
""".split()

# Wiring of the bank rows, as WIRES. Band -1 is the bank row below and band 3
# the far fixed row above; the supplies leave at x = -22 and -21 and climb the
# left edge to the core's own.
SUPPLY_X = {"vss": -22.0, "vdd": -21.0}
BANK_WIRES = """
    vss               0  -  -   -22/0/3
    vdd               - 11  -   -21/1/3
    xfilter.xp        3  9  -   bank.xp/0/3
    xfilter.xn        3  9  -   bank.xn/0/3
    xfilter.bp0       4 10  -   bank.p0/-1/1
    xfilter.bp1       4 10  -   bank.p1/-1/1
    xfilter.bp2       4 10  -   bank.p2/-1/1
    xfilter.bp3       4 10  -   bank.p3/-1/1
    xfilter.bp4       4 10  -   bank.p4/-1/1
    xfilter.bn0       4 10  -   bank.n0/-1/1
    xfilter.bn1       4 10  -   bank.n1/-1/1
    xfilter.bn2       4 10  -   bank.n2/-1/1
    xfilter.bn3       4 10  -   bank.n3/-1/1
    xfilter.bn4       4 10  -   bank.n4/-1/1
    xfilter.tb0       1  1  0   xfilter.XT0BN.g/0/2
    xfilter.tb1       1  1  1   xfilter.XT1BN.g/0/2
    xfilter.tb2       1  1  2   xfilter.XT2BN.g/0/2
    xfilter.tb3       1  1  3   xfilter.XT3BN.g/0/2
    xfilter.tb4       1  1  4   xfilter.XT4BN.g/0/2
    xfilter.tt0       2  2  -   xfilter.XT0BN.d+0.5/0/1
    xfilter.tt1       2  3  -   xfilter.XT1BN.d+0.5/0/1
    xfilter.tt2       2  4  -   xfilter.XT2BN.d+0.5/0/1
    xfilter.tt3       2  5  -   xfilter.XT3BN.d+0.5/0/1
    xfilter.tt4       2  6  -   xfilter.XT4BN.d+0.5/0/1
    tc0               -  0  5   xfilter.XT0AN.g/1/2
    tc1               -  0  5   xfilter.XT1AN.g/1/2
    tc2               -  0  5   xfilter.XT2AN.g/1/2
    tc3               -  0  5   xfilter.XT3AN.g/1/2
    tc4               -  0  5   xfilter.XT4AN.g/1/2
"""

# Drawing pitches (um)
DEVICE_GAP = 0.6
WELL_GAP = 3.0
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.24
STUB_CLEARANCE = 0.5
SPINE_PITCH = 0.6
SEGMENT_PITCH = 1.6
POLY_SPACE = 0.18
CHAIN_GAP = 3.0
MIM_GAP = 3.0
EXIT_ZONE = 6.0
BLOCK_GAP = 3.0
FILTER_Y = 12.5
FILTER_MIDDLE_GAP = 16.0
FILTER_GAP = 8.0

# Left edge of the single capacitors, which fixes the spines of their nets
CAP_ROW_X = 163.06

# Coarse bank plates, from the array's centre outward, and the gaps around them
BANK_ORDER = "43210"
BANK_SPACE = 2.0
BANK_CENTRE_GAP = 6.0
BANK_EXIT_GAP = 3.0

# Fine trim plates right of the integrating capacitors: the series pair first,
# then the bits from the largest. A pitch of at least TRIM_PITCH leaves room
# under each small plate for its bit's six transistors.
TRIM_X = 137.5
TRIM_ORDER = "s876543210"
TRIM_SPACE = 1.8
TRIM_PITCH = 7.6
TRIM_ROW_TOP = 35.5
TRIM_GAP = 14.0

# Integrating capacitor array. The middle gap between its rows holds the buses of
# both sides, and the centre gap between its columns the drops of sp and sn.
SUMMING_X = -29.2
# column pitch of the integrating capacitors, kept when the units shrink so that the spines stay put
SUMMING_PITCH = 35.3
SUMMING_Y = 16.0
SUMMING_GAP = 3.0
SUMMING_CENTRE_GAP = 11.0
SUMMING_MIDDLE_GAP = 12.0
SUMMING_EXIT_Y = 3.0

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tv2": (133, 0), "tm2": (134, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rcf_core")
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
frame = db.DCplxTrans()


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
    top.shapes(LAYER[layer]).insert(box.transformed(frame))


def square(layer, x, y, half):
    x, y = grid(x), grid(y)
    rect(layer, x - half, y - half, x + half, y + half)


def via(x, y, low, high):
    """Via stack with landing pads from metal `low` up to metal `high` (1 to 7)."""
    names = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
    cuts = {1: ("v1", 0.095), 2: ("v2", 0.095), 3: ("v3", 0.095), 4: ("v4", 0.095),
            5: ("tv1", 0.21), 6: ("tv2", 0.45)}
    pads = {1: 0.145, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.5, 6: 1.0, 7: 1.0}
    for level in range(low, high):
        cut, half = cuts[level]
        square(cut, x, y, half)
    for level in range(low, high + 1):
        square(names[level - 1], x, y, pads[level])


PCELLS = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    return PCELLS[key]


def put(cell, x, y):
    put_transformed(cell, db.DCplxTrans(1, 0, False, grid(x), grid(y)))


def put_transformed(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), frame * trans))


def shapes(cell, layer):
    dbu = layout.dbu
    return sorted({(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
                   for b in (s.bbox() for s in cell.shapes(layout.layer(*LAYERS[layer])).each())})


# schematics

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cmim"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def microns(value):
    number, suffix = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", value.lower()).groups()
    return round(float(number) * SCALE[suffix] * 1e6, 6)


def subcircuits():
    """Every subcircuit in cells/ as {name: (ports, [(instance, nets, model, parameters)])}."""
    found = {}
    for path in sorted(glob.glob(os.path.join(ROOT, "cells/*.spice"))):
        lines = []
        with open(path) as deck:
            for raw in deck:
                line = raw.split(";")[0].strip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
        body = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                body = []
                found[words[1]] = (words[2:], body)
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None and words[0][0] in "xX":
                fields = [w for w in words[1:] if "=" not in w]
                parameters = dict(w.split("=", 1) for w in words if "=" in w)
                body.append((words[0], fields[:-1], fields[-1], parameters))
    return found


def core_devices():
    """The core's ports, and its devices one level down as {name: Part}.

    A device inside a block is named instance.device, and its nets outside the
    block's ports instance.net.
    """
    cells = subcircuits()
    ports, body = cells["rcf_core"]
    devices = {}

    def add(name, model, nets, parameters):
        kind = KINDS[model]
        count = {"nmos": 4, "pmos": 4, "rppd": 3, "rhigh": 3, "cmim": 2}[kind]
        if len(nets) != count:
            raise SystemExit(f"{name}: {len(nets)} nets for {model}")
        devices[name] = Part(kind, nets[:2] if kind in ("rppd", "rhigh") else nets,
                             microns(parameters["w"]), microns(parameters["l"]), int(parameters.get("ng", 1)))

    for instance, nets, model, parameters in body:
        if model not in cells:
            add(instance, model, nets, parameters)
            continue
        inner_ports, inner = cells[model]
        if len(inner_ports) != len(nets):
            raise SystemExit(f"{instance}: {len(nets)} nets for the {len(inner_ports)} ports of {model}")
        outside = dict(zip(inner_ports, nets))
        for name, inner_nets, inner_model, parameters in inner:
            add(f"{instance}.{name}", inner_model, [outside.get(n, f"{instance}.{n}") for n in inner_nets], parameters)
    return ports, devices


def units(prefix):
    """The side, count and nets of a group of equal square capacitor units named prefix1, prefix2, ..."""
    group = [part for name, part in DEVICES.items() if re.fullmatch(re.escape(prefix) + r"[0-9]+", name)]
    if not group or any((p.w, p.l, p.nets) != (group[0].w, group[0].w, group[0].nets) for p in group):
        raise SystemExit(f"{prefix}: no units or unequal units")
    return group[0].w, len(group), group[0].nets


Part = namedtuple("Part", "kind nets w l fingers")
CORE_PORTS, DEVICES = core_devices()


# transistors

class Mos:
    """One transistor (or half of one) with its gate, source and drain straps."""

    def __init__(self, entry):
        entry, _, tap = entry.partition(":")
        self.name, _, part = entry.partition("/")
        self.tap = float(tap or 0)
        kind, nets, w, l, fingers = DEVICES[self.name]
        share = int(part or 1)
        assert fingers % share == 0 or fingers == 1, entry
        self.kind, self.w, self.l, self.fingers = kind, w / share, l, max(fingers // share, 1)
        self.drain, self.gate, self.source, self.bulk = nets
        self.cell = pcell(kind, w=f"{self.w:g}u", l=f"{l:g}u", ng=self.fingers)
        stripes = [s for s in shapes(self.cell, "m1") if abs(s[1]) < 0.05]
        gates = shapes(self.cell, "poly")
        self.finger_width = wf = stripes[0][3]
        self.stripes = [(s[0] + s[2]) / 2 for s in stripes]
        self.gates = [(g[0], g[2]) for g in gates]
        self.gate_y = grid(max(wf + 0.2, wf / 2 + 0.4))
        low = min(self.gates[0][0] - 0.09, self.stripes[0] - 0.08)
        high = max(self.gates[-1][1] + 0.09, self.stripes[-1] + 0.08)
        self.gate_bar = (grid(low), grid(high))
        box = self.cell.dbbox()
        self.left = min(box.left, self.stripes[0] - 0.145, low)
        self.right = max(box.right, high)
        self.top = self.gate_y + 0.3
        assert 0 <= self.tap <= high - low - 0.29, entry

    def draw(self, x):
        """Place at x (the row's device bottom is y = 0); return its terminals."""
        wf, gy = self.finger_width, self.gate_y
        put(self.cell, x, 0)

        # gate strap and bar
        low, high = self.gate_bar
        for g0, g1 in self.gates:
            rect("poly", x + g0, wf, x + g1, gy)
            square("cont", x + (g0 + g1) / 2, gy + 0.105, 0.08)
        rect("poly", x + self.gates[0][0] - 0.09, gy - 0.045, x + self.gates[-1][1] + 0.09, gy + 0.255)
        rect("m1", x + low, gy, x + high, gy + 0.21)

        # source bar below the active area
        sources = self.stripes[0::2]
        for s in sources:
            rect("m1", x + s - 0.08, -0.45, x + s + 0.08, 0.05)
        rect("m1", x + sources[0] - 0.145, -0.45, x + max(sources[-1] + 0.08, sources[0] + 0.145), -0.24)

        # drain bus on Metal2 across the fingers
        drains = self.stripes[1::2]
        pad = 0.145 if wf > 0.6 else 0.215
        for d in drains:
            rect("m1", x + d - 0.105, wf / 2 - pad, x + d + 0.105, wf / 2 + pad)
            square("v1", x + d, wf / 2, 0.095)
        rect("m2", x + drains[0] - 0.145, wf / 2 - 0.1, x + drains[-1] + 0.145, wf / 2 + 0.1)

        terminals = [
            (self.gate, grid(x + low + 0.145 + self.tap), gy + 0.105, "m1", "up"),
            (self.source, x + sources[0], -0.345, "m1", "down"),
            (self.drain, x + drains[0], wf / 2, "m2", "down"),
        ]
        for end, (_, tx, *_) in zip("gsd", terminals):
            ANCHORS.setdefault(f"{self.name}.{end}", tx)
        return terminals


def draw_row(entries, kind, base):
    """One row of transistors of one kind, with its taps and wells; return its terminals."""
    global frame
    frame = db.DCplxTrans(0, base)
    devices = []
    terminals = []
    x = 0.0
    groups = []
    for entry in entries:
        if entry.startswith("+"):
            x += float(entry)
            continue
        if entry.startswith("@"):
            assert not devices or position(entry[1:]) >= x, entry
            x = position(entry[1:])
            continue
        device = Mos(entry)
        devices.append(device)
        assert device.kind == kind, device.name
        assert kind == "pmos" or device.bulk == "vss", device.name
        if not groups or groups[-1][0] != device.bulk:
            if groups:
                x += WELL_GAP
            groups.append([device.bulk, x, x])
            x += 1.0
        x -= device.left
        terminals += device.draw(x)
        x += device.right
        groups[-1][2] = x
        x += DEVICE_GAP

    # taps and wells
    for net, x0, x1 in groups:
        length = grid(x1 - x0)
        if kind == "pmos":
            put(pcell("ntap1", w=f"{length:g}u", l="1u"), x0, -2.2)
            rect("nwell", x0 - 0.5, -2.5, x1 + 0.5, max(d.finger_width for d in devices) + 0.4)
        else:
            put(pcell("ptap1", w=f"{length:g}u", l="1u"), x0, -2.2)
        terminals.append((net, x0 + 0.4, -1.7, "m1", "down"))
    frame = db.DCplxTrans()
    return [(net, x, y + base, layer, side) for net, x, y, layer, side in terminals]


# resistors

def stripe(kind, w, l, bends):
    """PCell l of each stripe for a bent device whose model length is l.

    The kit model counts each bend as 2 weff / 1.85 + ps of length, with weff
    w + 6 nm for rppd and w - 40 nm for rhigh.
    """
    weff = w + (0.006 if kind == "rppd" else -0.04)
    return grid((l - bends * (2 / 1.85 * weff + POLY_SPACE)) / (bends + 1))


def resistor_cell(name):
    """The PCell of one resistor and its two heads, left to right or bottom to top."""
    kind, _, w, l, _ = DEVICES[name]
    bends = BENDS.get(name, 0)
    assert bends == 0 or bends > 1 and bends % 2 == 1, name
    cell = pcell(kind, w=f"{w:g}u", l=f"{stripe(kind, w, l, bends):g}u", b=bends, ps=f"{POLY_SPACE:g}u")
    heads = shapes(cell, "m1")
    return cell, [((h[0] + h[2]) / 2, (h[1] + h[3]) / 2) for h in heads]


def resistor(name, x, y):
    """One resistor with both heads at the bottom. Return the heads and the right edge.

    A straight device is turned on its side. A bent one needs two bends at
    least, because Magic counts about 0.45 um more for each bend than the kit
    model, and LVS allows 1 %.
    """
    cell, _ = resistor_cell(name)
    turn = db.DCplxTrans(1, 270 if BENDS.get(name, 0) == 0 else 0, False, 0, 0)
    box = cell.dbbox().transformed(turn)
    place = db.DCplxTrans(grid(x - box.left), grid(y)) * turn
    put_transformed(cell, place)
    heads = sorted(db.DBox(*h).transformed(place).center() for h in shapes(cell, "m1"))
    return (heads[0].x, heads[0].y), (heads[1].x, heads[1].y), x - box.left + box.right


def chain_joins(heads, chain, start, metal):
    """Join a chain of straight segments at alternate ends, starting at end `start` (0 near, 1 far).

    Metal3 runs across the heads, and Metal2 one micron outside them, clear of
    the Metal3 via stacks. Return the free head of the last segment.
    """
    end = start
    for first, second in zip(chain, chain[1:]):
        end = 1 - end
        (x0, y0), (x1, y1) = heads[first][end], heads[second][end]
        via(x0, y0, 1, metal)
        via(x1, y1, 1, metal)
        hop = y0 if metal == 3 else y0 + (1.0 if end else -1.0)
        rect(f"m{metal}", x0 - 0.12, min(y0, hop) - 0.12, x0 + 0.12, max(y0, hop) + 0.12)
        rect(f"m{metal}", x1 - 0.12, min(y1, hop) - 0.12, x1 + 0.12, max(y1, hop) + 0.12)
        rect(f"m{metal}", x0 - 0.12, hop - 0.12, x1 + 0.12, hop + 0.12)
    return heads[chain[-1]][1 - end]


def x_stack(head, lead):
    """Metal2 lead from a segment head, then a stack up to TopMetal2; return its centre."""
    x, y = head
    via(x, y, 1, 2)
    rect("m2", x - 0.12, min(y, y + lead) - 0.12, x + 0.12, max(y, y + lead) + 0.12)
    via(x, y + lead, 2, 7)
    return x, y + lead


def filter_band(x):
    """Filter resistors and fixed capacitors; return channel terminals, exits, labels and the far edge.

    The rppd segments of both sides share one row of slots, with both
    centroids on the empty slot. The P chain ends at a far head and the N
    chain at a near head. The units sit in rows P N N P and N P P N with the
    buses of both sides in the middle gap between them, as the integrating
    capacitors do, but 9 um apart to keep xp and xn from coupling. Each x bus
    lies over its own side's bottom-plate bus. x leaves on
    TopMetal1 through the gaps between the first and last column pairs to the
    bank switches beyond the far row, each nearer its own side's unit there.
    """
    side, _, (xp, ap) = units("xfilter.XCP")
    xn, an = units("xfilter.XCN")[2]
    columns = [x + (len(FILTER_SLOTS) + 2) * SEGMENT_PITCH + BLOCK_GAP + k * (side + FILTER_GAP) for k in range(4)]
    rows = [FILTER_Y, FILTER_Y + side + FILTER_MIDDLE_GAP]
    middle = FILTER_Y + side
    bus_y = {xn: middle + 3.5, an: middle + 3.5, xp: middle + FILTER_MIDDLE_GAP - 3.5, ap: middle + FILTER_MIDDLE_GAP - 3.5}
    sides = {"P": (xp, ap), "N": (xn, an)}
    reach = {net: [] for net in bus_y}

    # rppd segments, centred on the middle gap
    _, (low, high) = resistor_cell("xfilter.XRP1")
    y = grid(middle + FILTER_MIDDLE_GAP / 2 - (low[1] + high[1]) / 2)
    heads = {}
    for k, slot in enumerate(FILTER_SLOTS):
        if slot != "-":
            cell, (low, high) = resistor_cell("xfilter." + slot)
            sx = x + (k + 2) * SEGMENT_PITCH
            put(cell, sx, y)
            heads["xfilter." + slot] = ((sx + low[0], y + low[1]), (sx + high[0], y + high[1]))
    chain_p = [f"xfilter.XRP{k}" for k in range(1, 6)]
    chain_n = [f"xfilter.XRN{k}" for k in range(1, 6)]
    xp_head = chain_joins(heads, chain_p, 0, 2)
    xn_head = chain_joins(heads, chain_n, 1, 3)
    y_near, y_far = heads[chain_p[0]][0][1], heads[chain_p[0]][1][1]

    # rhigh pieces on the left: XHP low with mp at the bottom, XHN high with mn at the top
    terminals = []
    hp_cell, (hp_low, hp_high) = resistor_cell("xfilter.XHP")
    hx = x
    put(hp_cell, hx, y_near - hp_low[1])
    mp = (hx + hp_low[0], y_near)
    rect("m1", mp[0] - 0.13, y_near - 0.13, heads[chain_p[0]][0][0] + 0.13, y_near + 0.13)
    terminals.append(("xfilter.out_p", mp[0], y_near - hp_low[1] + hp_high[1], "m1", "up"))
    hn_cell, (hn_low, hn_high) = resistor_cell("xfilter.XHN")
    hx = x + SEGMENT_PITCH
    put(hn_cell, hx, y_far - hn_high[1])
    mn = (hx + hn_high[0], y_far)
    first_n = heads[chain_n[0]][1]
    via(mn[0], mn[1], 1, 3)
    via(first_n[0], first_n[1], 1, 3)
    rect("m3", mn[0] - 0.12, y_far - 0.12, first_n[0] + 0.12, y_far + 0.12)
    terminals.append(("xfilter.out_n", mn[0], y_far - hn_high[1] + hn_low[1], "m1", "up"))

    # units and their tabs into the middle gap
    for row, (ry, pattern) in enumerate(zip(rows, ("PNNP", "NPPN"))):
        for cx, unit in zip(columns, pattern):
            top_net, bottom_net = sides[unit]
            cmim(side, side, cx, ry)
            tx = grid(cx + 10.0 if row == 0 else cx + side - 10.0)
            bx = grid(cx + 14.0 if row == 0 else cx + side - 14.0)
            ty, by = bus_y[top_net], bus_y[bottom_net]
            if row == 0:
                rect("tm1", tx - 1.0, ry + side - 1.0, tx + 1.0, ty + 1.0)
                rect("m5", bx - 0.5, ry + side, bx + 0.5, by + 0.5)
            else:
                rect("tm1", tx - 1.0, ty - 1.0, tx + 1.0, ry + 1.0)
                rect("m5", bx - 0.5, by - 0.5, bx + 0.5, ry)
            via(bx, by, 4, 5)
            square("tv2", tx, ty, 0.45)
            reach[top_net].append(tx)
            reach[bottom_net].append(bx)

    # x from the chain ends onto its buses
    px, py = x_stack(xp_head, 2.5)
    nx, ny = x_stack(xn_head, -2.5)
    rect("tm2", px - 1.0, bus_y[xp] - 1.0, px + 1.0, py + 1.0)
    rect("tm2", nx - 1.0, ny - 1.0, nx + 1.0, bus_y[xn] + 1.0)
    reach[xp].append(px)
    reach[xn].append(nx)
    labels = [("xp", px, py), ("xn", nx, ny)]

    # x down to the bank switches on TopMetal1
    far = rows[1] + side + 0.6
    strip_exit = grid(far + BANK_EXIT_GAP)
    for net, gap in ((xp, 0), (xn, 2)):
        sx = grid(columns[gap] + side + FILTER_GAP / 2 + 0.6)
        square("tv2", sx, bus_y[net], 0.45)
        rect("tm1", sx - 1.0, bus_y[net] - 1.0, sx + 1.0, strip_exit + 1.0)
        via(sx, strip_exit, 4, 6)
        reach[net].append(sx)
        ANCHORS["bank." + net.split(".")[1]] = sx

    # ap and an drop through the centre gap of the near row to the band exits
    centre = (columns[1] + side + columns[2]) / 2
    ANCHORS["bank.centre"] = grid(centre)
    exits = []
    for net, dx in ((ap, -0.9), (an, 1.9)):
        ex = grid(centre + dx)
        via(ex, bus_y[net], 4, 5)
        bottom_exit(ex, bus_y[net], 3.0, 4)
        reach[net].append(ex)
        exits.append((net, ex))

    # buses across the middle gap
    for net in (xp, xn):
        rect("tm2", min(reach[net]) - 1.0, bus_y[net] - 1.0, max(reach[net]) + 1.0, bus_y[net] + 1.0)
    for net in (ap, an):
        rect("m4", min(reach[net]) - 0.5, bus_y[net] - 0.5, max(reach[net]) + 0.5, bus_y[net] + 0.5)
    straps = {ap: grid(ANCHORS["bank.xp"] - 1.9), an: grid(ANCHORS["bank.xn"] - 1.9)}
    return terminals, exits, labels, strip_exit, {net: (sx, bus_y[net]) for net, sx in straps.items()}


def bank_places(centre):
    """Left edges and sides of the bank plates; the p side runs left from the centre and the n side mirrors it."""
    places = {}
    x = centre - BANK_CENTRE_GAP / 2
    for bit in BANK_ORDER:
        side = DEVICES[f"xfilter.XBP{bit}"].w
        if DEVICES[f"xfilter.XBN{bit}"].w != side:
            raise SystemExit(f"bank bit {bit} differs between the sides")
        x -= side
        places[f"p{bit}"] = (x, side)
        places[f"n{bit}"] = (2 * centre - x - side, side)
        ANCHORS[f"bank.p{bit}"] = grid(x + side / 2)
        ANCHORS[f"bank.n{bit}"] = grid(2 * centre - x - side / 2)
        x -= BANK_SPACE
    return places


def bank_row(places, near, straps):
    """Coarse bank plates from `near` on, with TopMetal1 lines up to the switch exits.

    Each side's bottom plates share a Metal5 bar along the near edge, which
    rises on Metal5 through the strip and the far fixed row to its bus.
    """
    exit_y = near - BANK_EXIT_GAP
    bars = {}

    # plates and their lines
    for name, (x, side) in places.items():
        bottom_net = DEVICES["xfilter.XB" + name.upper()].nets[1]
        cmim(side, side, x, near)
        lx = ANCHORS["bank." + name]
        rect("tm1", lx - 1.0, exit_y - 1.0, lx + 1.0, near + 1.0)
        via(lx, exit_y, 4, 6)
        low, high = bars.get(bottom_net, (x, x + side))
        bars[bottom_net] = (min(low, x), max(high, x + side))

    # bottom-plate bars and their straps up to the buses
    for net, (low, high) in bars.items():
        sx, bus = straps[net]
        rect("m5", low - 0.6, near - 0.6, high + 0.6, near + 1.0)
        rect("m5", sx - 0.5, bus - 0.5, sx + 0.5, near)
        via(sx, bus, 4, 5)


# capacitors

def cmim(side_x, side_y, x, y):
    put(pcell("cmim", w=f"{side_x:g}u", l=f"{side_y:g}u"), x, y)


def spread(low, high, pitch):
    """Centres of evenly spread cuts of size 0.9 within [low, high]."""
    count = int((high - low - 0.9) // pitch) + 1
    if count < 2:
        return [(low + high) / 2]
    step = (high - low - 0.9) / (count - 1)
    return [low + 0.45 + k * step for k in range(count)]


def vias_tv2(x0, y0, x1, y1):
    for cx in spread(x0, x1, 1.96):
        for cy in spread(y0, y1, 1.96):
            square("tv2", cx, cy, 0.45)


def top_exit(x, plate_y, exit_y, low):
    """TopMetal2 from a top plate (TopVia2 at plate_y) down to a stack at exit_y."""
    square("tv2", x, plate_y, 0.45)
    rect("tm2", x - 1.0, exit_y - 1.0, x + 1.0, plate_y + 1.0)
    via(x, exit_y, low, 7)


def bottom_exit(x, plate_edge, exit_y, low):
    """Metal5 tab from a bottom plate down to a stack at exit_y."""
    rect("m5", x - 0.5, exit_y - 0.5, x + 0.5, plate_edge)
    via(x, exit_y, low, 5)


def summing_caps():
    """Integrating capacitors in rows A B B A and B A A B (A: sp over outn, B: sn over outp).

    Every unit reaches into the middle gap with a TopMetal1 tab from its top plate
    and a Metal5 tab from its bottom plate. The near row's tabs sit 10 and 14 um
    into their columns and the far row's 10 and 14 um from the other edge, so a
    half turn about the array's centre maps the plates, tabs and top-plate buses
    of one side onto those of the other. Only the drops to the near side break
    that. Return the exits on the near side.
    """
    side = units("xcip")[0]
    columns = [SUMMING_X]
    for gap in (SUMMING_GAP, SUMMING_CENTRE_GAP, SUMMING_GAP):
        columns.append(columns[-1] + SUMMING_PITCH + gap)
    columns = [cx + (SUMMING_PITCH - side) / 2 for cx in columns]
    rows = [SUMMING_Y, SUMMING_Y + side + SUMMING_MIDDLE_GAP]
    middle = SUMMING_Y + side
    bus_y = {"sp": middle + 3.5, "outn": middle + 3.5, "sn": middle + 8.5, "outp": middle + 8.5}
    sides = {"A": ("sp", "outn"), "B": ("sn", "outp")}

    # units and their tabs
    reach = {net: [] for net in bus_y}
    tabs = [[], []]
    for row, (y, pattern) in enumerate(zip(rows, ("ABBA", "BAAB"))):
        for cx, unit in zip(columns, pattern):
            top_net, bottom_net = sides[unit]
            cmim(side, side, cx, y)
            tx = grid(cx + 10.0 if row == 0 else cx + side - 10.0)
            bx = grid(cx + 14.0 if row == 0 else cx + side - 14.0)
            ty, by = bus_y[top_net], bus_y[bottom_net]
            if row == 0:
                rect("tm1", tx - 1.0, y + side - 1.0, tx + 1.0, ty + 1.0)
                rect("m5", bx - 0.5, y + side, bx + 0.5, by + 0.5)
            else:
                rect("tm1", tx - 1.0, ty - 1.0, tx + 1.0, y + 1.0)
                rect("m5", bx - 0.5, by - 0.5, bx + 0.5, y)
            via(bx, by, 4, 5)
            tabs[row].append((tx, ty))
            reach[top_net].append(tx)
            reach[bottom_net].append(bx)

    # top plates onto their buses, row by row
    for row in range(2):
        for tx, ty in tabs[row]:
            square("tv2", tx, ty, 0.45)

    # sp and sn drop through the centre gap on TopMetal1
    centre = (columns[1] + side + columns[2]) / 2
    exits = []
    for net, x in (("sp", grid(centre - 2.5)), ("sn", grid(centre + 2.5))):
        square("tv2", x, bus_y[net], 0.45)
        rect("tm1", x - 1.0, SUMMING_EXIT_Y, x + 1.0, bus_y[net] + 1.0)
        via(x, SUMMING_EXIT_Y, 4, 6)
        reach[net].append(x)
        exits.append((net, x))

    # outn and outp drop beyond the right column on Metal5
    right = columns[3] + (SUMMING_PITCH + side) / 2
    for net, x in (("outn", grid(right + 2.0)), ("outp", grid(right + 4.0))):
        rect("m5", x - 0.5, SUMMING_EXIT_Y, x + 0.5, bus_y[net])
        via(x, bus_y[net], 4, 5)
        via(x, SUMMING_EXIT_Y, 4, 5)
        reach[net].append(x)
        exits.append((net, x))

    # buses across the middle gap
    for net in ("sp", "sn"):
        rect("tm2", min(reach[net]) - 1.0, bus_y[net] - 1.0, max(reach[net]) + 1.0, bus_y[net] + 1.0)
    for net in ("outn", "outp"):
        rect("m4", min(reach[net]) - 0.5, bus_y[net] - 0.5, max(reach[net]) + 0.5, bus_y[net] + 0.5)
    return exits


def single_cap(name, x):
    _, (top_net, bottom_net), width, length, _ = DEVICES[name]
    y = EXIT_ZONE
    cmim(width, length, x, y)
    xb, xt = grid(x + min(width * 0.25, 2.0)), grid(x + width - 1.6)
    top_exit(xt, y + 1.6, 3.0, 4)
    bottom_exit(xb, y - 0.6, 3.0, 4)
    return [(top_net, xt), (bottom_net, xb)], x + width + MIM_GAP


# fine trim

def trim_places():
    """Left edges and sides of the trim plate pairs, named by bit, s for the series pair."""
    places = {}
    x = TRIM_X
    for name in TRIM_ORDER:
        parts = ("XSP", "XSN") if name == "s" else (f"XAP{name}", f"XAN{name}")
        side = DEVICES["xtrim." + parts[0]].w
        if DEVICES["xtrim." + parts[1]].w != side:
            raise SystemExit(f"trim plate {name} differs between the sides")
        places[name] = (x, side)
        ANCHORS["trim." + name] = x
        x += max(side + TRIM_SPACE, TRIM_PITCH)
    ANCHORS["trim.end"] = places[TRIM_ORDER[-1]][0] + places[TRIM_ORDER[-1]][1] + TRIM_SPACE
    return places


def rise(table, net):
    """x of the spine on which a net leaves the channels for the top band."""
    return next(position(x) for x, low, high in table[net][1] if high == 3)


def trim_band(table, places):
    """Trim plates in two rows facing each other across the tp and tn buses, and the hold resistors above.

    The p row hangs from the gap and the n row stands on it, so the two mirror
    each other. Every plate line rises on Metal4 from the band exit to its
    plate, passing under the p row when it serves the n row, where the p
    plates shield it from tp. tp and tn come up from their switches at the two
    ends of the rows.
    """
    tp_bus, tn_bus = TRIM_ROW_TOP + 2.5, TRIM_ROW_TOP + TRIM_GAP - 2.5
    n_row = TRIM_ROW_TOP + TRIM_GAP
    tabs = {"xtrim.tp": [], "xtrim.tn": []}
    for name, (x, side) in places.items():
        parts = ("XSP", "XSN") if name == "s" else (f"XAP{name}", f"XAN{name}")
        for part, y, bus in ((parts[0], TRIM_ROW_TOP - side, tp_bus), (parts[1], n_row, tn_bus)):
            top_net, bottom_net = DEVICES["xtrim." + part].nets
            cmim(side, side, x, y)

            # plate line from the band exit
            lx = rise(table, bottom_net)
            rect("m4", lx - 0.12, SUMMING_EXIT_Y, lx + 0.12, y + 0.6)
            via(lx, y + 0.6, 4, 5)

            # top plate onto its bus. The tab is as wide as its pad, to leave no
            # notch; on the smallest plate it is narrower than the plate and
            # covers its TopMetal1, which alone is below the minimum width.
            tx = grid(x + side / 2)
            half = 1.0 if side > 2.4 else 0.82
            inner = (y + 0.05, y + side - 0.05) if half < 1.0 else (y + 1.0, y + side - 1.0)
            reach = inner[0] if bus == tp_bus else inner[1]
            rect("tm1", tx - half, min(reach, bus), tx + half, max(reach, bus))
            square("tm1", tx, bus, 1.0)
            square("tv2", tx, bus, 0.45)
            tabs[top_net].append(tx)

    # hold resistors over the n row, tp's head on the left and tn's on the right
    block = n_row + max(side for _, side in places.values()) + 3.5
    ends = {}
    x = TRIM_X - 1.0
    for name in ("xtrim.XHP", "xtrim.XHN"):
        first, last, x = resistor(name, x, block)
        x += 1.0
        ends[name] = sorted((first, last))
    (tp_head, left_mid), (right_mid, tn_head) = ends["xtrim.XHP"], ends["xtrim.XHN"]
    assert DEVICES["xtrim.XHP"].nets[0] == "xtrim.tp" and DEVICES["xtrim.XHN"].nets[0] == "xtrim.tn"

    # tp and tn up the ends, onto their buses and on to the resistor heads
    for net, bus, head in (("xtrim.tp", tp_bus, tp_head), ("xtrim.tn", tn_bus, tn_head)):
        lx = rise(table, net)
        rect("m4", lx - 0.12, SUMMING_EXIT_Y, lx + 0.12, bus)
        via(lx, bus, 4, 7)
        tabs[net].append(lx)
        rect("tm2", min(tabs[net]) - 1.0, bus - 1.0, max(tabs[net]) + 1.0, bus + 1.0)
        rect("tm2", lx - 1.0, bus, lx + 1.0, head[1] + 1.0)
        rect("tm2", min(lx, head[0]) - 1.0, head[1] - 1.0, max(lx, head[0]) + 1.0, head[1] + 1.0)
        via(head[0], head[1], 1, 7)

    # vocm up the left end and along the foot of the resistors to their middle heads
    vx = rise(table, "vocm")
    vy = left_mid[1] - 1.5
    rect("m4", vx - 0.12, SUMMING_EXIT_Y, vx + 0.12, vy)
    via(vx, vy, 3, 4)
    rect("m3", vx - 0.12, vy - 0.12, right_mid[0] + 0.12, vy + 0.12)
    for hx, hy in (left_mid, right_mid):
        via(hx, hy, 1, 3)
        rect("m3", hx - 0.12, vy - 0.12, hx + 0.12, hy)


# wiring

ANCHORS = {}


def position(text):
    """A place in x: a number, or an anchor with an optional offset, such as xtrim.XP3N.d+0.6."""
    try:
        return float(text)
    except ValueError:
        name, sign, offset = re.fullmatch(r"(.+?)(?:([+-])([0-9.]+))?", text).groups()
        return ANCHORS[name] + (float(sign + offset) if sign else 0.0)


def wires(text):
    """A wiring table as {net: ([track or None for each channel], [(x, lowest, highest), ...])}."""
    table = {}
    for line in text.strip().splitlines():
        fields = line.split()
        if not fields:
            continue
        tracks = [None if t == "-" else int(t) for t in fields[1:4]]
        spines = []
        for entry in fields[4:]:
            x, low, high = entry.rsplit("/", 2)
            spines.append((x, int(low), int(high)))
        table[fields[0]] = (tracks, spines)
    return table


def draw_wiring(table, terminals, bottoms, exits, exit_y):
    """Stubs, tracks and spines of every net; stop where two nets would meet.

    `terminals` holds (net, x, y, layer) for each channel, and `exits` the
    (net, x, band) of the band exits, with their heights in `exit_y`.
    Return the span of each net's track in each channel.
    """
    table = {net: (tracks, [(position(x), low, high) for x, low, high in spines])
             for net, (tracks, spines) in table.items()}

    def track_y(net, channel):
        tracks = table[net][0] if net in table else [None] * 3
        if tracks[channel] is None:
            raise SystemExit(f"{net} has stubs in channel {channel} but no track there")
        return bottoms[channel] + 0.5 + tracks[channel] * TRACK_PITCH

    # spans of the tracks
    spans = [{}, {}, {}]
    for channel, group in enumerate(terminals):
        for net, x, y, layer in group:
            track_y(net, channel)
            low, high = spans[channel].get(net, (x, x))
            spans[channel][net] = (min(low, x), max(high, x))
    for net, (tracks, spines) in table.items():
        for x, low, high in spines:
            for channel in range(max(low, 0), min(high, 2) + 1):
                if tracks[channel] is not None:
                    a, b = spans[channel].get(net, (x, x))
                    spans[channel][net] = (min(a, x), max(b, x))

    # check the tracks, stubs, spines and exits
    for channel in range(3):
        for a, b in combinations(sorted(spans[channel]), 2):
            if table[a][0][channel] == table[b][0][channel]:
                (a0, a1), (b0, b1) = spans[channel][a], spans[channel][b]
                if a1 + 0.9 > b0 and b1 + 0.9 > a0:
                    raise SystemExit(f"channel {channel}: {a} and {b} share a track and overlap")
        stubs = [(net, x, min(y, track_y(net, channel)), max(y, track_y(net, channel))) for net, x, y, _ in terminals[channel]]
        for a, b in combinations(stubs, 2):
            if a[0] != b[0] and abs(a[1] - b[1]) < STUB_CLEARANCE and a[2] < b[3] + 0.5 and b[2] < a[3] + 0.5:
                raise SystemExit(f"channel {channel}: stubs of {a[0]} and {b[0]} meet at x={a[1]:.3f}")
    spines = [(net, x, low, high) for net, (_, entries) in table.items() for x, low, high in entries]
    for a, b in combinations(spines, 2):
        if a[0] != b[0] and abs(a[1] - b[1]) < SPINE_PITCH and a[2] <= b[3] and b[2] <= a[3]:
            raise SystemExit(f"spines of {a[0]} and {b[0]} meet at x={a[1]:.3f}")
    for net, x, band in exits:
        if not any(n == net and abs(sx - x) < 0.001 and band in (low, high) for n, sx, low, high in spines):
            raise SystemExit(f"exit of {net} at x={x:.3f} has no spine")

    # stubs
    for channel, group in enumerate(terminals):
        for net, x, y, layer in group:
            ty = track_y(net, channel)
            if layer == "m1":
                square("v1", x, y, 0.095)
            rect("m2", x - 0.12, min(y, ty) - 0.145, x + 0.12, max(y, ty) + 0.145)
            square("v2", x, ty, 0.095)

    # tracks
    for channel in range(3):
        for net, (x0, x1) in spans[channel].items():
            y = track_y(net, channel)
            rect("m3", x0 - 0.3, y - TRACK_WIDTH / 2, x1 + 0.3, y + TRACK_WIDTH / 2)

    # spines
    for net, x, low, high in spines:
        channels = [c for c in range(max(low, 0), min(high, 2) + 1) if table[net][0][c] is not None]
        ys = [track_y(net, c) for c in channels] + [exit_y[end] for end in (low, high) if end in exit_y]
        rect("m4", x - 0.12, min(ys) - 0.145, x + 0.12, max(ys) + 0.145)
        for c in channels:
            square("v3", x, track_y(net, c), 0.095)
    return spans


def stack_offsets(table, nmos_row, pmos_row):
    """Heights above the stack's base of the NMOS row, the PMOS row and the top, and the channel bottoms."""
    counts = [1 + max((t[0][c] for t in table.values() if t[0][c] is not None), default=0) for c in range(3)]
    heights = [1.0 + (n - 1) * TRACK_PITCH for n in counts]
    nmos_top = max(Mos(e).top for e in nmos_row if e[0] not in "+@")
    pmos_top = max(Mos(e).top for e in pmos_row if e[0] not in "+@")
    nmos = heights[0] + 2.8
    pmos = nmos + nmos_top + heights[1] + 3.1
    top = pmos + pmos_top + heights[2] + 0.5
    return nmos, pmos, top, [0.0, nmos + nmos_top + 0.1, pmos + pmos_top + 0.1]


def draw_labels(names, stacks):
    """Label each net on its first track; `stacks` holds (table, spans, bottoms) of each stack of rows."""
    for name in names:
        net = PROBES.get(name, name)
        for table, spans, bottoms in stacks:
            channel = next((c for c in range(3) if net in spans[c]), None)
            if channel is not None:
                label(name, spans[channel][net][0], bottoms[channel] + 0.5 + table[net][0][channel] * TRACK_PITCH, name in CORE_PORTS)
                break
        else:
            if name in CORE_PORTS:
                raise SystemExit(f"port {name} has no track")


def label(net, x, y, port):
    text = db.DText(net, db.DTrans(grid(x), grid(y)))
    if port:
        rect("m3pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(LAYER["m3pin" if port else "m3text"]).insert(text)


# cell

def build():
    """Stack the bottom band, channel 0, the NMOS row, channel 1, the PMOS row, channel 2 and the top band.

    The bank's own rows and plates hang below the bottom band.
    """
    global frame
    table = wires(WIRES)
    offsets = {"bottom": 0.0}
    offsets["nmos"], offsets["pmos"], offsets["top"], bottoms = stack_offsets(table, NMOS_ROW, PMOS_ROW)
    terminals = [[], [], []]
    exits = []

    # bottom band, mirrored so that its near side faces channel 0
    frame = db.DCplxTrans(1, 0, True, 0, offsets["bottom"])
    band, band_exits, x_labels, strip_exit, straps = filter_band(-4.0)
    places = bank_places(ANCHORS["bank.centre"])
    trim = trim_places()
    exits += [(net, ex, -1) for net, ex in band_exits]
    x = CAP_ROW_X
    for name in CAP_ROW:
        pairs, x = single_cap(name, x)
        exits += [(net, px, -1) for net, px in pairs]
    terminals[0] += [(net, tx, offsets["bottom"] - ty, layer) for net, tx, ty, layer, _ in band]
    frame = db.DCplxTrans()
    for name, lx, ly in x_labels:
        label(name, lx, offsets["bottom"] - ly, False)

    # transistor rows
    for net, tx, ty, layer, side in draw_row(NMOS_ROW, "nmos", offsets["nmos"]):
        terminals[0 if side == "down" else 1].append((net, tx, ty, layer))
    for net, tx, ty, layer, side in draw_row(PMOS_ROW, "pmos", offsets["pmos"]):
        terminals[1 if side == "down" else 2].append((net, tx, ty, layer))

    # top band: integrating capacitors over the resistor block, and the fine trim
    frame = db.DCplxTrans(0, offsets["top"])
    exits += [(net, ex, 3) for net, ex in summing_caps()]
    trim_band(table, trim)
    x = 2.0
    for name in RES_BLOCK:
        first, last, x = resistor(name, x, 1.5)
        x += CHAIN_GAP
        for net, (hx, hy) in zip(DEVICES[name].nets, (first, last)):
            terminals[2].append((net, hx, offsets["top"] + hy, "m1"))
    frame = db.DCplxTrans()

    exit_y = {-1: offsets["bottom"] - 3.0, 3: offsets["top"] + SUMMING_EXIT_Y}
    spans = draw_wiring(table, terminals, bottoms, exits, exit_y)
    stacks = [(table, spans, bottoms), bank_strip(places, offsets["bottom"] - strip_exit, straps)]
    draw_labels(CORE_PORTS + list(PROBES), stacks)

    # supplies of the strip up the left edge
    for net in ("vss", "vdd"):
        sx = SUPPLY_X[net]
        rect("m4", sx - 0.12, offsets["bottom"] - strip_exit, sx + 0.12, exit_y[-1])


def bank_strip(places, exit_top, straps):
    """Bank switches and code buffers in a stack of rows under the far fixed row, then the bank row below."""
    global frame
    table = wires(BANK_WIRES)
    nmos, pmos, height, bottoms = stack_offsets(table, BANK_NMOS, BANK_PMOS)
    base = exit_top - BANK_EXIT_GAP - height
    bottoms = [base + b for b in bottoms]

    # rows
    terminals = [[], [], []]
    for net, tx, ty, layer, side in draw_row(BANK_NMOS, "nmos", base + nmos):
        terminals[0 if side == "down" else 1].append((net, tx, ty, layer))
    for net, tx, ty, layer, side in draw_row(BANK_PMOS, "pmos", base + pmos):
        terminals[1 if side == "down" else 2].append((net, tx, ty, layer))

    # wiring, with the plate lines leaving below and x and the supplies above
    exit_y = {-1: base - BANK_EXIT_GAP, 3: exit_top}
    exits = [(DEVICES["xfilter.XB" + name.upper()].nets[0], ANCHORS["bank." + name], -1) for name in places]
    exits += [(net, ANCHORS["bank." + net.split(".")[1]], 3) for net in ("xfilter.xp", "xfilter.xn")]
    exits += [(net, SUPPLY_X[net], 3) for net in ("vss", "vdd")]
    spans = draw_wiring(table, terminals, bottoms, exits, exit_y)

    # plates below, in the mirrored band
    frame = db.DCplxTrans(1, 0, True, 0, 0)
    bank_row(places, -exit_y[-1] + BANK_EXIT_GAP, straps)
    frame = db.DCplxTrans()
    return table, spans, bottoms


def picture():
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    shown = {(1, 0), (5, 0), (31, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image_with_options(PNG, 700, round(700 * box.height() / box.width()), 0, 0, 0, db.DBox(), False)


def main():
    build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    box = top.dbbox()
    print(f"rcf_core: {box.width():.1f} x {box.height():.1f} um, written to {GDS}")
    picture()
    print(f"picture written to {PNG}")


if __name__ == "__main__":
    main()
