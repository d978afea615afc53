# ============================================================================
# rules.py: SKY130 layout rules used in drawing
# ============================================================================
# Values in nm, named after the rule in the SkyWater design rule manual.

DIFFTAP_3  = 270     # diffusion spacing
LICON_1    = 170     # contact size
LICON_2    = 170     # contact spacing
LICON_5A   = 40      # diffusion enclosure of contact
LICON_5C   = 60      # diffusion enclosure of contact, one direction
LICON_7    = 120     # tap enclosure of contact, one direction
LICON_8    = 50      # poly enclosure of poly contact
LICON_8A   = 80      # poly enclosure of poly contact, one direction
LICON_11   = 55      # diffusion contact to gate
LICON_14   = 190     # poly contact to diffusion
POLY_2     = 210     # poly spacing
POLY_4     = 75      # poly to diffusion
POLY_7     = 250     # diffusion past gate
POLY_8     = 130     # poly past diffusion
LI_1       = 170     # li1 width
LI_3       = 170     # li1 spacing
LI_5       = 80      # li1 enclosure of contact, one direction
CT_1       = 170     # mcon size
CT_2       = 190     # mcon spacing
M1_1       = 140     # met1 width
M1_2       = 140     # met1 spacing
M1_4       = 30      # met1 enclosure of mcon
M1_5       = 60      # met1 enclosure of mcon, one direction
HVTP_1     = 380     # hvtp width
HVTP_2     = 380     # hvtp spacing
HVTP_3     = 180     # hvtp enclosure of an hvt pfet gate
HVTP_4     = 180     # hvtp spacing to a pfet gate outside it
NPC_2      = 270     # npc spacing
