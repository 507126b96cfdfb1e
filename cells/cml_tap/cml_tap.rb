# ==============================================================================
# cml_tap.rb    layout of the row end cell
# ==============================================================================
# klayout -zz -r cells/cml_tap/cml_tap.rb -rd root=. -rd out=build/gds/cml_tap.gds

require File.join($root, "template", "jetcml.rb")
include Jetcml

# ------------------------------------------------------------------ sizes
CAP_L       = 2.8
CAP_NG      = 2
VBN_W       = 3.0      # total width, fingers of 1.5 um in the lower band
VBP_W       = 1.2      # total width, fingers of 0.6 um above the VDD rail
SITES       = 16

# ------------------------------------------------------------------ floor plan
REGION      = 0.30
STRAP       = 0.16
LOW_Y       = 0.48     # pSD.j from the ptap strip
HIGH_Y      = 4.26     # pSD.d1 from the ntap strip
LOW_COMB    = [0.22, 0.35]     # Gat.d from the ptap strip
CAP_X       = 0.62     # room for the gate contact on the left

pitch = CAP_L + 0.38
cell = Cell.new("cml_tap", SITES)
last_gate = CAP_X + REGION + 0.04 + (CAP_NG - 1) * pitch + CAP_L
regions = (0..CAP_NG).map { |k| CAP_X + REGION / 2 + k * pitch }
gate_x = CAP_X - 0.28

# ------------------------------------------------------------------ VBN capacitor
# NMOS with every diffusion on VSS, gate comb below and its contact up to the
# VBN strap
cell.nmos(VBN_W, CAP_L, CAP_NG, CAP_X, LOW_Y)
regions.each { |x| cell.box(:metal1, x - STRAP / 2, 0.0, x + STRAP / 2, LOW_Y) }
cell.box(:gatpoly, gate_x - 0.15, LOW_COMB[0], last_gate, LOW_COMB[1])
cell.gate_contact(gate_x, LOW_Y)
cell.box(:metal1, gate_x - 0.13, LOW_Y - 0.08, gate_x + 0.13, VBN_Y)
cell.via1(gate_x, VBN_Y, metal2: false)

# ------------------------------------------------------------------ VBP capacitor
# PMOS above the VDD rail with every diffusion on VDD, gate comb above and its
# contact up to the VBP strap
top = HIGH_Y + VBP_W / CAP_NG
cell.pmos(VBP_W, CAP_L, CAP_NG, CAP_X, HIGH_Y)
regions.each { |x| cell.box(:metal1, x - STRAP / 2, VDD_Y, x + STRAP / 2, HIGH_Y) }
cell.box(:gatpoly, gate_x - 0.15, top + 0.13, last_gate, top + 0.26)
cell.gate_contact(gate_x, top)
cell.box(:metal1, gate_x - 0.13, top - 0.08, gate_x + 0.13, VBP_Y)
cell.via1(gate_x, VBP_Y, metal2: false)

cell.write($out)
