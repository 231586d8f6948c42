"""Design-rule numbers of sky130A that the generators draw to, in um. Rule names follow the PDK's DRC decks."""

# devices
GATE_MIN_LENGTH = 0.15  # poly.1a
# smallest W bin of the nfet_01v8 model
GATE_MIN_WIDTH = 0.42

# poly
POLY_SPACE = 0.21  # poly.2
POLY_DIFF_SPACE = 0.075  # poly.4
POLY_ENDCAP = 0.13  # poly.8
DIFF_POLY_EXTENSION = 0.25  # poly.7

# licon
LICON_SIZE = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
LICON_PITCH = LICON_SIZE + LICON_SPACE
LICON_DIFF_ENCLOSURE = 0.04  # licon.5a
LICON_DIFF_ENCLOSURE_END = 0.06  # licon.5c
LICON_TAP_ENCLOSURE_END = 0.12  # licon.7
LICON_POLY_ENCLOSURE = 0.05  # licon.8
LICON_POLY_ENCLOSURE_END = 0.08  # licon.8a
LICON_GATE_SPACE = 0.055  # licon.11
POLY_LICON_DIFF_SPACE = 0.19  # licon.14
# licon.9 (0.11 to psdm) with psdm.5a, as Magic's deck checks it; the KLayout deck leaves licon.9 out
POLY_LICON_PDIFF_SPACE = 0.235
POLY_LICON_NPC_ENCLOSURE = 0.1  # licon.15

# npc
NPC_SPACE = 0.27  # npc.2

# diffusion
DIFF_SPACE = 0.27  # difftap.3
NDIFF_NWELL_SPACE = 0.34  # difftap.9

# implants and well
DIFF_IMPLANT_ENCLOSURE = 0.125  # nsd.5a, psd.5a, and .5b on tap
IMPLANT_SPACE = 0.38  # nsd.2, psd.2
PDIFF_NWELL_ENCLOSURE = 0.18  # difftap.8
NTAP_NWELL_ENCLOSURE = 0.18  # difftap.10

# li1
LI_SPACE = 0.17  # li.3
LICON_LI_ENCLOSURE_END = 0.08  # li.5
# li.5 grown by 5 nm, so that the li1 pad of a lone contact (0.17 x 0.34) stays above the li.6 area
# of 0.0561 um^2, which 0.08 would meet exactly
LICON_LI_PAD_ENCLOSURE_END = 0.085

# mcon and met1
MCON_SIZE = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
MCON_MET1_ENCLOSURE = 0.03  # m1.4
MCON_MET1_ENCLOSURE_END = 0.06  # m1.5

# met1 to met3
MET1_WIDTH = 0.14  # m1.1
MET1_SPACE = 0.14  # m1.2
VIA_SIZE = 0.15  # via.1a
VIA_MET1_ENCLOSURE = 0.055  # via.4a
VIA_MET1_ENCLOSURE_END = 0.085  # via.5a
MET2_SPACE = 0.14  # m2.2
VIA_MET2_ENCLOSURE = 0.055  # m2.4
VIA2_SIZE = 0.2  # via2.1a
VIA2_MET2_ENCLOSURE = 0.04  # via2.4
VIA2_MET2_ENCLOSURE_END = 0.085  # via2.5
MET3_SPACE = 0.3  # m3.2
MET3_MIN_AREA = 0.24  # m3.6
VIA2_MET3_ENCLOSURE = 0.065  # m3.4

# hvtp
HVTP_GATE_ENCLOSURE = 0.18  # hvtp.3
HVTP_GATE_SPACE = 0.18  # hvtp.4
