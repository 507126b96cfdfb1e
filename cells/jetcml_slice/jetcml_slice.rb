# ==============================================================================
# jetcml_slice.rb    abutted slice of the supply study
# ==============================================================================
# klayout -zz -r cells/jetcml_slice/jetcml_slice.rb -rd root=. -rd gds=build/gds -rd out=build/gds/jetcml_slice.gds

require File.join($root, "template", "jetcml.rb")
include Jetcml

# ------------------------------------------------------------------ row
# Cells from left to right, with the slice ports their signal pins become.
LATCH_PINS = %w[D D_N CK CK_N Q Q_N]
clock = ->(y, y_n) { { "A" => "CLK", "A_N" => "CLK_N", "Y" => y, "Y_N" => y_n } }
ROW = [
  ["cml_tap",     {}],
  ["cml_bias",    {}],
  ["cml_latch_r", LATCH_PINS.to_h { |pin| [pin, "RM_#{pin}"] }],
  ["cml_latch_r", LATCH_PINS.to_h { |pin| [pin, "RS_#{pin}"] }],
  ["cml_buf",     clock.call("CKR", "CKR_N")],
  ["cml_buf",     clock.call("CKP", "CKP_N")],
  ["cml_latch_p", LATCH_PINS.to_h { |pin| [pin, "PM_#{pin}"] }],
  ["cml_latch_p", LATCH_PINS.to_h { |pin| [pin, "PS_#{pin}"] }],
  ["cml_tap",     {}],
]

# Both clock buffers take the slice's one clock input. Their inputs are joined
# on Metal3, which no cell uses, at these heights.
JOINS = { "CLK" => 6.40, "CLK_N" => 4.30 }

# ------------------------------------------------------------------ layers
# Texts and pin shapes of the cells are left behind, and the slice labels its
# own ports, so that no two cells' pins of one name meet in the flat layout.
PIN_LAYERS  = { 8 => [8, 2], 10 => [10, 2] }
TEXT_LAYERS = { 8 => [8, 25], 10 => [10, 25] }
BOUNDARY    = [189, 4]
VIA1        = [19, 0]
METAL2      = [10, 0]
VIA2        = [29, 0]
METAL3      = [30, 0]

slice = RBA::Layout.new
slice.dbu = 0.001
top = slice.create_cell("jetcml_slice")
layer = ->(pair) { slice.layer(pair[0], pair[1]) }

x = 0.0
joined = Hash.new { |pieces, port| pieces[port] = [] }
ROW.each do |name, ports|
  cell_layout = RBA::Layout.new
  cell_layout.read(File.join($gds, "#{name}.gds"))
  cell = cell_layout.cell(name)
  raise "#{name}.gds holds no cell #{name}" if cell.nil?
  shift = RBA::Trans.new((x / slice.dbu).round, 0)

  skipped = PIN_LAYERS.values + TEXT_LAYERS.values + [BOUNDARY]
  cell_layout.layer_indexes.each do |index|
    info = cell_layout.get_info(index)
    next if skipped.include?([info.layer, info.datatype])
    region = RBA::Region.new(cell.begin_shapes_rec(index))
    top.shapes(slice.layer(info.layer, info.datatype)).insert(region.transformed(shift))
  end

  # each signal pin: its pin shape and a label of the slice's port name
  PIN_LAYERS.each do |metal, pin_layer|
    texts = cell_layout.find_layer(*TEXT_LAYERS[metal])
    pins = cell_layout.find_layer(*pin_layer)
    next if texts.nil? || pins.nil?
    pin_region = RBA::Region.new(cell.shapes(pins))
    cell.shapes(texts).each(RBA::Shapes::STexts) do |text|
      port = ports[text.text_string]
      next if port.nil?
      at = text.text_pos
      piece = pin_region.each.select { |polygon| polygon.inside?(at) }
      raise "pin #{text.text_string} of #{name} has no pin shape" if piece.empty?
      piece.each { |polygon| top.shapes(layer.call(pin_layer)).insert(polygon.transformed(shift)) }
      joined[port] << piece.first.bbox.transformed(shift).center if JOINS.key?(port)
      top.shapes(layer.call(TEXT_LAYERS[metal])).insert(RBA::Text.new(port, shift * RBA::Trans.new(at.x, at.y)))
    end
  end

  outline = RBA::Region.new(cell.shapes(cell_layout.find_layer(*BOUNDARY))).bbox
  x += outline.width * cell_layout.dbu
end

# ------------------------------------------------------------------ rails and straps
dbu = ->(value) { (value / slice.dbu).round }
top.shapes(layer.call(BOUNDARY)).insert(RBA::Box.new(0, 0, dbu.call(x), dbu.call(CELL_HEIGHT)))
[["VSS", 0.0, RAIL_WIDTH, 8], ["VSS", CELL_HEIGHT, RAIL_WIDTH, 8], ["VDD", VDD_Y, RAIL_WIDTH, 8],
 ["VBN", VBN_Y, STRAP_WIDTH, 10], ["VBP", VBP_Y, STRAP_WIDTH, 10]].each do |name, y, width, metal|
  box = RBA::Box.new(0, dbu.call(y - width / 2), dbu.call(x), dbu.call(y + width / 2))
  top.shapes(layer.call(PIN_LAYERS[metal])).insert(box)
  top.shapes(layer.call(TEXT_LAYERS[metal])).insert(RBA::Text.new(name, RBA::Trans.new(dbu.call(x / 2), dbu.call(y))))
end

# ------------------------------------------------------------------ clock input
# A Via1 and Via2 stack on every joined pin, and one Metal3 run between them.
# The Metal2 landing is drawn tall to meet M2.d.
square = ->(pair, at, half, tall = half) { top.shapes(layer.call(pair)).insert(RBA::Box.new(at.x - half, at.y - tall, at.x + half, at.y + tall)) }
JOINS.each do |port, height|
  pieces = joined[port]
  raise "port #{port} has #{pieces.size} pin pieces to join, not two or more" if pieces.size < 2
  run = dbu.call(height)
  pieces.each do |at|
    [[VIA1, 95, 95], [METAL2, 145, 260], [VIA2, 95, 95]].each { |pair, half, tall| square.call(pair, at, half, tall) }
    top.shapes(layer.call(METAL3)).insert(RBA::Box.new(at.x - 100, [at.y, run].min - 145, at.x + 100, [at.y, run].max + 145))
  end
  left, right = pieces.map(&:x).minmax
  top.shapes(layer.call(METAL3)).insert(RBA::Box.new(left - 100, run - 145, right + 100, run + 145))
end

slice.write($out)
