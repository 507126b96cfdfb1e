# ==============================================================================
# cml_buf.rb    layout of the CML buffer
# ==============================================================================
# klayout -zz -r cells/cml_buf/cml_buf.rb -rd root=. -rd out=build/gds/cml_buf.gds

require File.join($root, "template", "jetcml.rb")
include Jetcml

# ------------------------------------------------------------------ sizes
PAIR_W      = 1.3      # per finger
PAIR_L      = 0.13
PAIR_NG     = 4
LOAD_W      = 0.5
LOAD_L      = 3.1
TAIL_W      = UNIT_TAIL["w"]
TAIL_L      = UNIT_TAIL["l"]
TAIL_NG     = UNIT_TAIL["ng"]

# ------------------------------------------------------------------ floor plan
# The pair sits in the upper NMOS band, the loads along x just above the VDD
# rail and the tail in the lower band next to the VBN strap.
REGION      = 0.30     # source or drain diffusion of a PCell finger
STRAP       = 0.16     # PCell Metal1 strap inside a diffusion
PAIR_Y      = 5.56     # NW.d from the NWell band
TAIL_Y      = 0.48     # pSD.j from the ptap strip
TAIL_H      = TAIL_W / TAIL_NG
LOAD_Y      = 4.35
POLY_BUS    = [5.25, 5.38]     # Sal.d from the load SalBlock
DRAIN_BUS   = [4.93, 5.19]
SOURCE_BUS  = [5.80, 6.00]
TAIL_BUS    = [2.16, 2.42]
TAIL_POLY   = [0.22, 0.35]     # Gat.d from the ptap strip
INPUT_PIN_TOP = 5.55
INPUT_PIN_BOTTOM = 4.95
TAIL_X      = 0.62     # room for the gate contact on the left
TAIL_END    = 0.36     # Activ to the right edge, half of Act.b and more

# The tail sets the width: its fingers fill the lower band from edge to edge.
pair_pitch = PAIR_L + 0.38
tail_pitch = TAIL_L + 0.38
pair_span  = PAIR_NG * pair_pitch + REGION
tail_span  = TAIL_NG * tail_pitch + REGION
sites      = ((TAIL_X + tail_span + TAIL_END) / SITE_WIDTH).ceil

cell = Cell.new("cml_buf", sites)
centre = cell.width / 2.0
pair_x = centre - pair_span + REGION / 2.0
tail_x = TAIL_X

def region_centre(origin, pitch, index)
  origin + index * pitch + REGION / 2.0
end

# ------------------------------------------------------------------ devices
cell.nmos(PAIR_W * PAIR_NG, PAIR_L, PAIR_NG, pair_x, PAIR_Y)
cell.nmos(PAIR_W * PAIR_NG, PAIR_L, PAIR_NG, pair_x, PAIR_Y, mirror_about: centre)
cell.nmos(TAIL_W, TAIL_L, TAIL_NG, tail_x, TAIL_Y)
load_left = centre - 0.25 - (LOAD_L + 2 * RPPD_HEAD)
cell.rppd_horizontal(LOAD_W, LOAD_L, load_left, LOAD_Y)
cell.rppd_horizontal(LOAD_W, LOAD_L, load_left, LOAD_Y, mirror_about: centre)

# The inner heads of the two loads are closer than pSD.b and EXTB.b allow, so
# their implant and block layers are drawn as one piece.
cell.box(:psd, centre - 0.43, LOAD_Y - 0.18, centre + 0.43, LOAD_Y + LOAD_W + 0.18)
cell.box(:extblock, centre - 0.43, LOAD_Y - 0.18, centre + 0.43, LOAD_Y + LOAD_W + 0.18)

# ------------------------------------------------------------------ pair, drawn on the left and mirrored
pair_pair = lambda do |&draw|
  draw.call(->(x) { x })
  draw.call(->(x) { 2.0 * centre - x })
end

first_gate = pair_x + 0.34
last_gate  = pair_x + 0.34 + (PAIR_NG - 1) * pair_pitch + PAIR_L
gate_x     = pair_x - 0.28
inner_head = centre - 0.25 - 0.15
outer_head = load_left + 0.15
drains     = (1...PAIR_NG).step(2).map { |k| region_centre(pair_x, pair_pitch, k) }

pair_pair.call do |at|
  # gate comb and contact
  x1, x2 = [at.call(gate_x - 0.15), at.call(last_gate)].sort
  cell.box(:gatpoly, x1, POLY_BUS[0], x2, POLY_BUS[1])
  cell.gate_contact(at.call(gate_x), POLY_BUS[0] + 0.15)

  # drains down to the inner load head
  drains.each do |x|
    cell.centred_box(:metal1, at.call(x), (DRAIN_BUS[0] + PAIR_Y) / 2.0, STRAP, PAIR_Y - DRAIN_BUS[0])
  end
  x1, x2 = [at.call(drains.first - STRAP / 2), at.call(drains.last + STRAP / 2)].sort
  cell.box(:metal1, x1, DRAIN_BUS[0], x2, DRAIN_BUS[1])
  x1, x2 = [at.call(drains.last - STRAP / 2), at.call(drains.last + STRAP / 2)].sort
  cell.box(:metal1, x1, LOAD_Y + 0.02, x2, DRAIN_BUS[0])

  # outer load head to VDD
  x1, x2 = [at.call(outer_head - 0.15), at.call(outer_head + 0.15)].sort
  cell.box(:metal1, x1, VDD_Y, x2, LOAD_Y + 0.48)
end

# sources gathered on Metal2 over the pair and taken down the centre line
sources = (0..2 * PAIR_NG).step(2).map { |k| region_centre(pair_x, pair_pitch, k) }
sources.each { |x| cell.via1(x, (SOURCE_BUS[0] + SOURCE_BUS[1]) / 2.0, metal2: false) }
cell.box(:metal2, sources.first - 0.145, SOURCE_BUS[0], sources.last + 0.145, SOURCE_BUS[1])
cell.box(:metal2, centre - 0.10, (TAIL_BUS[0] + TAIL_BUS[1]) / 2.0, centre + 0.10, SOURCE_BUS[1])
cell.via1(centre, (TAIL_BUS[0] + TAIL_BUS[1]) / 2.0, metal1: false)

# ------------------------------------------------------------------ tail
tail_drains  = (1...TAIL_NG).step(2).map { |k| region_centre(tail_x, tail_pitch, k) }
tail_sources = (0..TAIL_NG).step(2).map { |k| region_centre(tail_x, tail_pitch, k) }
tail_drains.each do |x|
  cell.centred_box(:metal1, x, (TAIL_Y + TAIL_H + TAIL_BUS[1]) / 2.0, STRAP, TAIL_BUS[1] - TAIL_Y - TAIL_H)
end
cell.box(:metal1, tail_drains.first - STRAP / 2, TAIL_BUS[0], tail_drains.last + STRAP / 2, TAIL_BUS[1])
tail_sources.each do |x|
  cell.centred_box(:metal1, x, TAIL_Y / 2.0, STRAP, TAIL_Y)
end

# gate comb below the fingers, contact at the left end, up to the VBN strap
tail_gate_x = tail_x - 0.28
last_tail_gate = tail_x + 0.34 + (TAIL_NG - 1) * tail_pitch + TAIL_L
cell.box(:gatpoly, tail_gate_x - 0.15, TAIL_POLY[0], last_tail_gate, TAIL_POLY[1])
cell.gate_contact(tail_gate_x, 0.48)
cell.box(:metal1, tail_gate_x - 0.13, 0.40, tail_gate_x + 0.13, VBN_Y)
cell.via1(tail_gate_x, VBN_Y, metal2: false)

# ------------------------------------------------------------------ pins
pin_x = [gate_x - 0.13, gate_x + 0.13]
cell.pin("A", :metal1, pin_x[0], INPUT_PIN_BOTTOM, pin_x[1], INPUT_PIN_TOP)
cell.pin("A_N", :metal1, 2.0 * centre - pin_x[1], INPUT_PIN_BOTTOM, 2.0 * centre - pin_x[0], INPUT_PIN_TOP)
bus = [drains.first - STRAP / 2, drains.last + STRAP / 2]
cell.pin("Y_N", :metal1, bus[0], DRAIN_BUS[0], bus[1], DRAIN_BUS[1])
cell.pin("Y", :metal1, 2.0 * centre - bus[1], DRAIN_BUS[0], 2.0 * centre - bus[0], DRAIN_BUS[1])

cell.write($out)
