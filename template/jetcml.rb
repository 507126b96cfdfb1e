# ==============================================================================
# jetcml.rb    row template and drawing helpers for jetcml cells
# ==============================================================================

module Jetcml

  # ------------------------------------------------------------------ site and rails
  SITE_WIDTH    = 0.48
  CELL_HEIGHT   = 7.56
  RAIL_WIDTH    = 0.44
  VDD_Y         = 3.78
  STRAP_WIDTH   = 0.30
  VBN_Y         = 0.84
  VBP_Y         = 6.72
  NWELL_BOTTOM  = 2.31
  NWELL_TOP     = 5.25
  NWELL_OVER    = 0.24
  PSD_HALF      = 0.18
  PSD_OVER      = 0.07
  TAP_HEIGHT    = 0.30
  CONT_SIZE     = 0.16

  # ------------------------------------------------------------------ kit rules used here
  GRID          = 0.005
  CONT_SPACE_GATE = 0.11   # Cnt.f
  CONT_TO_ACTIV   = 0.14   # Cnt.e
  POLY_OVER_CONT  = 0.07   # Cnt.d
  M1_OVER_CONT    = 0.05   # M1.c1
  VIA_SIZE        = 0.19   # V1.a
  M1_MIN_WIDTH    = 0.16   # M1.a
  M1_SPACE        = 0.18   # M1.b
  ENDCAP          = 0.18   # Gat.c

  # ------------------------------------------------------------------ unit tail device
  # Every tail in the library is this device, repeated for larger currents, and
  # every reference diode of a testbench is a copy of it.
  UNIT_TAIL = { "w" => 51.0, "l" => 0.3, "ng" => 34 }

  # ------------------------------------------------------------------ layers
  LAYERS = {
    activ:        [1, 0],
    gatpoly:      [5, 0],
    cont:         [6, 0],
    metal1:       [8, 0],
    metal1_pin:   [8, 2],
    metal1_label: [8, 25],
    psd:          [14, 0],
    extblock:     [111, 0],
    via1:         [19, 0],
    metal2:       [10, 0],
    metal2_pin:   [10, 2],
    metal2_label: [10, 25],
    nwell:        [31, 0],
    boundary:     [189, 4],
  }

  # Layers that only some cells draw. They are made on first use, so that the
  # layer tables of the other cells stay as they were.
  MORE_LAYERS = {
    nsd:          [7, 0],
    salblock:     [28, 0],
    via2:         [29, 0],
    metal3:       [30, 0],
  }

  # ------------------------------------------------------------------ cell builder
  class Cell
    attr_reader :layout, :top, :width

    def initialize(name, sites)
      @layout = RBA::Layout.new
      @layout.technology_name = "sg13g2"
      @layout.dbu = 0.001
      @top = @layout.create_cell(name)
      @width = sites * SITE_WIDTH
      @layers = Hash.new { |layers, key| layers[key] = @layout.layer(*MORE_LAYERS.fetch(key)) }
      LAYERS.each { |key, (layer, datatype)| @layers[key] = @layout.layer(layer, datatype) }
      draw_template
    end

    def dbu(value)
      (value / @layout.dbu).round
    end

    def box(layer, x1, y1, x2, y2)
      @top.shapes(@layers[layer]).insert(RBA::Box.new(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    end

    def centred_box(layer, x, y, width, height)
      box(layer, x - width / 2.0, y - height / 2.0, x + width / 2.0, y + height / 2.0)
    end

    def label(layer, text, x, y)
      @top.shapes(@layers[layer]).insert(RBA::Text.new(text, RBA::Trans.new(dbu(x), dbu(y))))
    end

    # metal, pin shape and label of one port piece
    def pin(name, layer, x1, y1, x2, y2)
      box(layer, x1, y1, x2, y2)
      box("#{layer}_pin".to_sym, x1, y1, x2, y2)
      label("#{layer}_label".to_sym, name, (x1 + x2) / 2.0, (y1 + y2) / 2.0)
    end

    # kit PCell from SG13_dev; lengths in metres, as the PCell code expects
    def pcell(name, params)
      cell = @layout.create_cell(name, "SG13_dev", params)
      raise "PCell #{name} is missing from SG13_dev" if cell.nil?
      cell
    end

    # place a cell, or its mirror image about the vertical line x = mirror_about
    def place(cell, trans, mirror_about: nil)
      if mirror_about
        trans = RBA::Trans.new(dbu(2.0 * mirror_about), 0) * RBA::Trans.new(RBA::Trans::M90) * trans
      end
      @top.insert(RBA::CellInstArray.new(cell.cell_index, trans))
    end

    # A flat device is copied into the top cell, so that its contacts and
    # straps can be trimmed there.
    def nmos(w, l, ng, x, y, mirror_about: nil, flat: false)
      cell = pcell("nmos", { "w" => w * 1e-6, "l" => l * 1e-6, "ng" => ng })
      instance = place(cell, RBA::Trans.new(dbu(x), dbu(y)), mirror_about: mirror_about)
      return instance unless flat

      instance.flatten
      @flattened = true
      nil
    end

    def pmos(w, l, ng, x, y, mirror_about: nil)
      cell = pcell("pmos", { "w" => w * 1e-6, "l" => l * 1e-6, "ng" => ng })
      place(cell, RBA::Trans.new(dbu(x), dbu(y)), mirror_about: mirror_about)
    end

    # A kit resistor laid along x: poly from x_left to x_left + l + two heads,
    # body from y to y + w. rppd, rhigh and rsil differ in the length of a head.
    def resistor_horizontal(name, w, l, x_left, y, mirror_about: nil)
      cell = pcell(name, { "w" => w * 1e-6, "l" => l * 1e-6, "b" => 0 })
      anchor = x_left + l + RESISTOR_HEADS.fetch(name)
      place(cell, RBA::Trans.new(1, false, dbu(anchor), dbu(y)), mirror_about: mirror_about)
    end

    def rppd_horizontal(w, l, x_left, y, mirror_about: nil)
      resistor_horizontal("rppd", w, l, x_left, y, mirror_about: mirror_about)
    end

    def rhigh_horizontal(w, l, x_left, y, mirror_about: nil)
      resistor_horizontal("rhigh", w, l, x_left, y, mirror_about: mirror_about)
    end

    def rsil_horizontal(w, l, x_left, y, mirror_about: nil)
      resistor_horizontal("rsil", w, l, x_left, y, mirror_about: mirror_about)
    end

    # gate contact with its poly pad and Metal1 cover
    def gate_contact(x, y)
      centred_box(:cont, x, y, CONT_SIZE, CONT_SIZE)
      pad = CONT_SIZE + 2 * POLY_OVER_CONT
      centred_box(:gatpoly, x, y, pad, pad)
      centred_box(:metal1, x, y, CONT_SIZE + 2 * M1_OVER_CONT, CONT_SIZE)
    end

    # Via1 with Metal1 and Metal2 landings wide enough on every side
    def via1(x, y, metal1: true, metal2: true)
      centred_box(:via1, x, y, VIA_SIZE, VIA_SIZE)
      land = VIA_SIZE + 2 * 0.05
      centred_box(:metal1, x, y, land, land) if metal1
      centred_box(:metal2, x, y, land, land) if metal2
    end

    # take a box out of what the top cell holds on one layer, template shapes included
    def clear(layer, x1, y1, x2, y2)
      shapes = @top.shapes(@layers[layer])
      kept = RBA::Region.new(shapes) - RBA::Region.new(RBA::Box.new(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
      shapes.clear
      shapes.insert(kept)
    end

    # top cell shapes on one layer that touch a box, lowest first
    def shapes_in(layer, x1, y1, x2, y2)
      found = []
      area = RBA::Box.new(dbu(x1), dbu(y1), dbu(x2), dbu(y2))
      @top.shapes(@layers[layer]).each_overlapping(area) { |shape| found << shape }
      found.sort_by { |shape| shape.bbox.bottom }
    end

    def erase(layer, shape)
      @top.shapes(@layers[layer]).erase(shape)
    end

    # Flat devices leave their PCell variants unused. They are dropped so that
    # the GDS holds one top cell.
    def write(path)
      @layout.cleanup if @flattened
      @layout.write(path)
    end

    private

    def draw_template
      w = @width
      box(:boundary, 0, 0, w, CELL_HEIGHT)

      # rails
      [0.0, CELL_HEIGHT].each do |y|
        box(:metal1, 0, y - RAIL_WIDTH / 2, w, y + RAIL_WIDTH / 2)
        tap_strip(y, psd: true)
      end
      box(:metal1, 0, VDD_Y - RAIL_WIDTH / 2, w, VDD_Y + RAIL_WIDTH / 2)
      tap_strip(VDD_Y, psd: false)

      # wells and implants
      box(:nwell, -NWELL_OVER, NWELL_BOTTOM, w + NWELL_OVER, NWELL_TOP)
      box(:psd, -PSD_OVER, -PSD_HALF, w + PSD_OVER, PSD_HALF)
      box(:psd, -PSD_OVER, CELL_HEIGHT - PSD_HALF, w + PSD_OVER, CELL_HEIGHT + PSD_HALF)

      # bias straps
      box(:metal2, 0, VBN_Y - STRAP_WIDTH / 2, w, VBN_Y + STRAP_WIDTH / 2)
      box(:metal2, 0, VBP_Y - STRAP_WIDTH / 2, w, VBP_Y + STRAP_WIDTH / 2)

      # port pieces
      rail_pin("VSS", 0.0)
      rail_pin("VSS", CELL_HEIGHT)
      rail_pin("VDD", VDD_Y)
      strap_pin("VBN", VBN_Y)
      strap_pin("VBP", VBP_Y)
    end

    def tap_strip(y, psd:)
      box(:activ, 0, y - TAP_HEIGHT / 2, @width, y + TAP_HEIGHT / 2)
      sites = (@width / SITE_WIDTH).round
      sites.times do |site|
        centred_box(:cont, (site + 0.5) * SITE_WIDTH, y, CONT_SIZE, CONT_SIZE)
      end
    end

    def rail_pin(name, y)
      box(:metal1_pin, 0, y - RAIL_WIDTH / 2, @width, y + RAIL_WIDTH / 2)
      label(:metal1_label, name, @width / 2.0, y)
    end

    def strap_pin(name, y)
      box(:metal2_pin, 0, y - STRAP_WIDTH / 2, @width, y + STRAP_WIDTH / 2)
      label(:metal2_label, name, @width / 2.0, y)
    end
  end

  RPPD_HEAD  = 0.43
  RHIGH_HEAD = 0.43
  RSIL_HEAD  = 0.35
  RESISTOR_HEADS = { "rppd" => RPPD_HEAD, "rhigh" => RHIGH_HEAD, "rsil" => RSIL_HEAD }

end
