# ==============================================================================
# latch.rb    shared floor plan of the CML latches
# ==============================================================================

require File.join(File.dirname(__FILE__), "jetcml.rb")

module Jetcml

  # One NMOS or PMOS device drawn as a kit PCell with vertical fingers.
  Device = Struct.new(:w, :l, :ng) do
    def finger
      w / ng
    end

    def pitch
      l + 0.38
    end

    def span
      ng * pitch + Latch::REGION
    end

    # centre of source or drain diffusion k, counted from the device origin
    def region(origin, k)
      origin + Latch::REGION / 2.0 + k * pitch
    end

    def gate_left(origin, k)
      origin + Latch::REGION + 0.04 + k * pitch
    end

    def gate_right(origin, k)
      gate_left(origin, k) + l
    end
  end

  # What a load needs to know about one half of the latch. Lengths along x are
  # given for the left half, and `at` maps them onto this half. Above the VBP
  # run a load must stay right of `load_limit`, which clears the D pin.
  Side = Struct.new(:left, :mirror, :at, :head_x, :inner_edge, :load_limit,
                    :bus_bottom, :column_x, :centre, keyword_init: true) do
    def left?
      left
    end

    def xs(*values)
      values.map { |value| at.call(value) }.sort
    end
  end

  class Latch

    # ---------------------------------------------------------------- floor plan
    REGION      = 0.30     # source or drain diffusion of a PCell finger
    STRAP       = 0.16     # PCell Metal1 strap inside a diffusion
    LANDING     = 0.21     # Metal1 under a Via1 on a strap
    GAP         = 0.21     # Act.b between neighbouring devices
    EDGE        = 0.41     # left of the clock devices, room for one Metal1 column
    PAIR_Y      = 5.56     # NW.d from the NWell band
    BUS         = [5.22, 5.38]     # output and TAIL buses, M1.b below the source straps
    COMB        = [5.25, 5.38]
    PAD_Y       = 4.86     # gate contacts below the buses
    PAD_METAL   = [4.715, 5.005]
    PIN_WIDTH   = 0.32     # M1.d for a pad on its own
    TRACK_Y     = 5.85     # Metal2 over the pair band
    HOLD_Y      = 6.26     # M2.b below the VBP strap at 6.57
    TAIL_Y      = 0.48     # pSD.j from the ptap strip
    TAIL_BUS    = [2.16, 2.42]
    TAIL_POLY   = [0.22, 0.35]     # Gat.d from the ptap strip
    TAIL_X      = 0.62     # room for the tail gate contact on the left
    TAIL_END    = 0.36

    attr_reader :cell, :centre

    def initialize(name, track:, regeneration:, clock:)
      @track        = Device.new(*track)
      @regeneration = Device.new(*regeneration)
      @clock        = Device.new(*clock)
      @tail         = Device.new(UNIT_TAIL["w"], UNIT_TAIL["l"], UNIT_TAIL["ng"])
      check_sizes

      # The six pair devices set the width unless the tail is wider.
      half  = GAP / 2 + @regeneration.span + GAP + @track.span + GAP + @clock.span + EDGE
      sites = [(2 * half / SITE_WIDTH - 1e-6).ceil,
               ((TAIL_X + @tail.span + TAIL_END) / SITE_WIDTH - 1e-6).ceil].max
      @cell = Cell.new(name, sites)

      @centre         = @cell.width / 2.0
      @regeneration_x = @centre - GAP / 2 - @regeneration.span
      @track_x        = @regeneration_x - GAP - @track.span
      @clock_x        = @track_x - GAP - @clock.span
      @tail_x         = [@centre - @tail.span / 2, TAIL_X].max
    end

    # The block draws the load of one side. It is called for the left side
    # (Q_N) first and then for the right side (Q).
    def draw(&load)
      sides.each do |side|
        devices(side)
        outputs(side)
        tail_bus(side)
        input(side, @track, @track_x, 0, side.left? ? "D" : "D_N")
        input(side, @clock, @clock_x, 2, side.left? ? "CK" : "CK_N")
      end
      cross_coupling
      sources
      tail
      sides.each { |side| load.call(@cell, side) }
    end

    def write(path)
      @cell.write(path)
    end

    private

    def check_sizes
      [@track, @regeneration, @clock].each do |device|
        raise "pair fingers must be 0.8 to 1.52 um high, not #{device.finger}" unless device.finger.between?(0.8, 1.52)
        raise "pair devices need an even finger count" if device.ng.odd?
      end
      raise "the clock devices need at least 6 fingers" if @clock.ng < 6
    end

    def sides
      numbers = {
        head_x:     @regeneration.region(@regeneration_x, @regeneration.ng - 1),
        inner_edge: @regeneration_x + @regeneration.span,
        load_limit: @track.region(@track_x, 0) + SITE_WIDTH / 2 + 0.145 + M1_SPACE,
        bus_bottom: BUS[0],
        column_x:   @clock_x - 0.215,
        centre:     @centre,
      }
      [
        Side.new(left: true, mirror: nil, at: ->(x) { x }, **numbers),
        Side.new(left: false, mirror: @centre, at: ->(x) { 2.0 * @centre - x }, **numbers),
      ]
    end

    def side_box(side, layer, x1, y1, x2, y2)
      left, right = side.xs(x1, x2)
      @cell.box(layer, left, y1, right, y2)
    end

    # ---------------------------------------------------------------- devices
    def devices(side)
      @cell.nmos(@clock.w, @clock.l, @clock.ng, @clock_x, PAIR_Y, mirror_about: side.mirror)
      [[@track, @track_x, TRACK_Y], [@regeneration, @regeneration_x, HOLD_Y]].each do |device, x, landing|
        @cell.nmos(device.w, device.l, device.ng, x, PAIR_Y, mirror_about: side.mirror, flat: true)

        # the PCell pin shapes would stick out of the trimmed straps
        left, right = side.xs(x, x + device.span)
        @cell.shapes_in(:metal1_pin, left, PAIR_Y, right, PAIR_Y + device.finger).each do |pin|
          @cell.erase(:metal1_pin, pin)
        end

        (0..device.ng).each do |k|
          centre = side.at.call(device.region(x, k))
          k.odd? ? drain_strip(device, centre) : source_strip(device, centre, landing - 0.145)
        end
      end
    end

    # ---------------------------------------------------------------- strip contacts
    # A drain keeps only its lowest contact and a source only the contacts
    # above its Via1 landing, so that the Q and Q_N strips end below the
    # source strips instead of running beside them. The silicided diffusion
    # carries the finger current to the contacts that are left.
    def strip_contacts(device, centre)
      contacts = @cell.shapes_in(:cont, centre - 0.01, PAIR_Y, centre + 0.01, PAIR_Y + device.finger)
      raise "no contacts in the strip at x = #{centre}" if contacts.empty?
      contacts
    end

    def drain_strip(device, centre)
      contacts = strip_contacts(device, centre)
      contacts.drop(1).each { |contact| @cell.erase(:cont, contact) }
      cut = contacts.first.dbbox.top + M1_OVER_CONT
      @cell.clear(:metal1, centre - REGION / 2, cut, centre + REGION / 2, PAIR_Y + device.finger + 0.2)
    end

    def source_strip(device, centre, floor)
      low, kept = strip_contacts(device, centre).partition do |contact|
        contact.dbbox.bottom < floor - M1_OVER_CONT - 1e-6
      end
      raise "no source contact above y = #{floor}" if kept.empty?
      low.each { |contact| @cell.erase(:cont, contact) }
      cut = [floor, kept.first.dbbox.bottom - M1_OVER_CONT].min
      @cell.clear(:metal1, centre - REGION / 2, PAIR_Y - 0.15, centre + REGION / 2, cut)
    end

    # ---------------------------------------------------------------- drains and output bus
    def outputs(side)
      drains = [[@track, @track_x], [@regeneration, @regeneration_x]].flat_map do |device, x|
        (1...device.ng).step(2).map { |k| device.region(x, k) }
      end
      drains.each do |x|
        side_box(side, :metal1, x - STRAP / 2, BUS[0], x + STRAP / 2, PAIR_Y)
      end

      # The Q_N bus runs on to the gate contact of the right regeneration device.
      left, right = side.xs(drains.first - STRAP / 2, drains.last + STRAP / 2)
      right = side.centre + GAP / 2 + 0.28 if side.left?
      @cell.pin(side.left? ? "Q_N" : "Q", :metal1, left, BUS[0], right, BUS[1])
    end

    # ---------------------------------------------------------------- clock sources and TAIL riser
    def tail_bus(side)
      sources = (0..@clock.ng).step(2).map { |k| @clock.region(@clock_x, k) }
      sources.each do |x|
        side_box(side, :metal1, x - STRAP / 2, BUS[0], x + STRAP / 2, PAIR_Y)
      end
      side_box(side, :metal1, sources.first - STRAP / 2, BUS[0], sources.last + STRAP / 2, BUS[1])

      # riser down to the tail drains, clear of the CK contact
      riser = side.at.call(@clock.region(@clock_x, @clock.ng - 2))
      top = (BUS[0] + BUS[1]) / 2.0
      bottom = (TAIL_BUS[0] + TAIL_BUS[1]) / 2.0
      @cell.centred_box(:metal1, riser, top, 0.29, LANDING)
      @cell.centred_box(:via1, riser, top, VIA_SIZE, VIA_SIZE)
      @cell.box(:metal2, riser - 0.10, bottom - 0.145, riser + 0.10, top + 0.145)
      @cell.centred_box(:via1, riser, bottom, VIA_SIZE, VIA_SIZE)
    end

    # ---------------------------------------------------------------- input gates and pins
    # Gate comb under the fingers, taken down below the buses at diffusion k,
    # where the pin is drawn wide enough to reach the nearest Metal2 track.
    def input(side, device, x, k, name)
      pad = device.region(x, k)
      comb(side, device, x, from: pad - REGION / 2)
      side_box(side, :gatpoly, pad - REGION / 2, PAD_Y - 0.15, pad + REGION / 2, COMB[1])
      @cell.gate_contact(side.at.call(pad), PAD_Y)

      site  = SITE_WIDTH / 2 + SITE_WIDTH * ((pad - SITE_WIDTH / 2) / SITE_WIDTH).round
      left  = [pad - 0.13, site - 0.145].min
      right = [pad + 0.13, site + 0.145].max
      right = left + PIN_WIDTH if right - left < PIN_WIDTH
      x1, x2 = side.xs(left, right)
      @cell.pin(name, :metal1, x1, PAD_METAL[0], x2, PAD_METAL[1])
    end

    def comb(side, device, x, from: nil, to: nil)
      first = [from, device.gate_left(x, 0)].compact.min
      last  = [to, device.gate_right(x, device.ng - 1)].compact.max
      side_box(side, :gatpoly, first, COMB[0], last, COMB[1])
    end

    # ---------------------------------------------------------------- cross-coupled gates
    # The left regeneration gate (Q) is contacted below the buses and reaches
    # the right output on Metal2. The right one (Q_N) is contacted at bus
    # height, where the Q_N bus runs on to it. Both wires stay within the gap.
    def cross_coupling
      left_side, right_side = sides
      inner = @regeneration_x + @regeneration.span

      # left device, gate to Q
      comb(left_side, @regeneration, @regeneration_x, to: inner)
      @cell.box(:gatpoly, inner - REGION, PAD_Y - 0.15, inner, COMB[1])
      pad = inner - REGION / 2
      @cell.gate_contact(pad, PAD_Y)
      @cell.box(:metal1, pad - PIN_WIDTH / 2, PAD_METAL[0], pad + PIN_WIDTH / 2, PAD_METAL[1])
      @cell.centred_box(:via1, pad, PAD_Y, VIA_SIZE, VIA_SIZE)

      stub = right_side.at.call(@regeneration.region(@regeneration_x, @regeneration.ng - 1))
      @cell.box(:metal1, stub - STRAP / 2, PAD_METAL[0], stub + STRAP / 2, BUS[0])
      @cell.box(:metal1, stub - LANDING / 2, PAD_METAL[0], stub + LANDING / 2, PAD_METAL[1])
      @cell.centred_box(:via1, stub, PAD_Y, VIA_SIZE, VIA_SIZE)
      @cell.box(:metal2, pad - 0.15, PAD_Y - 0.10, stub + 0.15, PAD_Y + 0.10)

      # right device, gate to Q_N
      comb(right_side, @regeneration, @regeneration_x, to: inner)
      middle = (BUS[0] + BUS[1]) / 2.0
      @cell.gate_contact(right_side.at.call(inner - REGION / 2), middle)

      # The pad stands 0.04 um off the inner finger, a notch that fails Gat.b.
      side_box(right_side, :gatpoly, @regeneration.gate_left(@regeneration_x, @regeneration.ng - 1),
               COMB[0], inner, middle + 0.15)
    end

    # ---------------------------------------------------------------- TRACK and HOLD on Metal2
    # TRACK joins the left clock drains and both track pairs' sources, HOLD
    # joins both regeneration sources and the right clock drains. They cross
    # the centre line on two levels.
    def sources
      left_side, right_side = sides
      track = []
      hold  = []
      sides.each do |side|
        track += (0..@track.ng).step(2).map { |k| side.at.call(@track.region(@track_x, k)) }
        hold  += (0..@regeneration.ng).step(2).map { |k| side.at.call(@regeneration.region(@regeneration_x, k)) }
      end
      drains = (1...@clock.ng).step(2).map { |k| @clock.region(@clock_x, k) }
      track += drains.map { |x| left_side.at.call(x) }
      hold  += drains.map { |x| right_side.at.call(x) }

      [[track, TRACK_Y], [hold, HOLD_Y]].each do |vias, y|
        vias.each do |x|
          @cell.centred_box(:metal1, x, y, LANDING, 0.29)
          @cell.centred_box(:via1, x, y, VIA_SIZE, VIA_SIZE)
        end
        @cell.box(:metal2, vias.min - 0.145, y - 0.10, vias.max + 0.145, y + 0.10)
      end
    end

    # ---------------------------------------------------------------- tail
    def tail
      height = @tail.finger
      @cell.nmos(@tail.w, @tail.l, @tail.ng, @tail_x, TAIL_Y)

      drains  = (1...@tail.ng).step(2).map { |k| @tail.region(@tail_x, k) }
      sources = (0..@tail.ng).step(2).map { |k| @tail.region(@tail_x, k) }
      drains.each do |x|
        @cell.box(:metal1, x - STRAP / 2, TAIL_Y + height, x + STRAP / 2, TAIL_BUS[1])
      end
      @cell.box(:metal1, drains.first - STRAP / 2, TAIL_BUS[0], drains.last + STRAP / 2, TAIL_BUS[1])
      sources.each do |x|
        @cell.box(:metal1, x - STRAP / 2, 0, x + STRAP / 2, TAIL_Y)
      end

      # gate comb below the fingers, contact at the left end, up to the VBN strap
      gate_x = @tail_x - 0.28
      @cell.box(:gatpoly, gate_x - 0.15, TAIL_POLY[0], @tail.gate_right(@tail_x, @tail.ng - 1), TAIL_POLY[1])
      @cell.gate_contact(gate_x, TAIL_Y)
      @cell.box(:metal1, gate_x - 0.13, 0.40, gate_x + 0.13, VBN_Y)
      @cell.via1(gate_x, VBN_Y, metal2: false)
    end
  end

end
