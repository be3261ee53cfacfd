# INPUTS
def guard_value(name, value)
  if value.nil? || value.to_s.strip.empty?
    raise "guard deck: missing -rd #{name}"
  end
  value.to_s.strip
end

def guard_number(name, value)
  text = guard_value(name, value)
  number = Float(text) rescue nil
  if number.nil? || number <= 0
    raise "guard deck: -rd #{name}=#{text} is not a positive number"
  end
  number
end

gds = guard_value("gds", $gds)
topcell = guard_value("topcell", $topcell)
# KLayout would put a relative report beside the GDS, so it is fixed here.
report_file = File.expand_path(guard_value("report", $report))
ring_width = guard_number("ring_width", $ring_width)
contact_reach = guard_number("contact_reach", $contact_reach)
np_space = guard_number("np_space", $np_space)

File.file?(gds) || raise("guard deck: GDS file #{gds} is missing")
layout = RBA::Layout::new
begin
  layout.read(gds)
rescue => error
  reason = error.message.lines.first.to_s.strip.sub(/ in \S+::\S+$/, "")
  raise "guard deck: #{gds} does not read as GDS (#{reason})"
end
layout.cell(topcell) || raise("guard deck: top cell #{topcell} is not in #{gds}")

source(gds, topcell)
report("Guard rules on #{topcell}", report_file)

# The cells are small, so the deck runs flat and each ring is its own polygon.
flat
threads(1)

# LAYERS
activ = input(1, 0)
poly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0) + input(8, 2)
rail_labels = labels(8, 25) + labels(8, 2)
psd = input(14, 0)
nwell = input(31, 0)

# devices, rings and source/drain
nmos_channel = (poly & activ) - nwell - psd
pmos_channel = poly & activ & nwell & psd
pring = ((activ & psd) - nwell - poly).merged
nring = ((activ & nwell) - psd - poly).merged
nsd = activ - nwell - psd
psd_activ = activ & nwell & psd

# rail ties
vss_metal = metal1.interacting(rail_labels.texts("VSS"))
vdd_metal = metal1.interacting(rail_labels.texts("VDD"))
pring_ties = cont & pring & vss_metal
nring_ties = cont & nring & vdd_metal

# GR.1 AND GR.2
# A hole of a merged ring polygon is the area that ring closes. A ring
# opened anywhere, by a slot or by GatPoly across it, has no hole.
nmos_channel.not_inside(pring.holes).output("GR.1",
  "NMOS channel not inside a closed p+ ring")
pmos_channel.not_inside(nring.holes).output("GR.2",
  "PMOS channel not inside a closed n+ ring")

# GR.3
(pring.width(ring_width, euclidian) + nring.width(ring_width, euclidian)).output("GR.3",
  "ring Activ narrower than #{ring_width} um")

# GR.4
# Each ring counts only the ties on its own Activ, so a neighbouring ring's
# contacts cannot cover it.
# The ties are grown by a polygon inscribed in the circle of radius
# contact_reach, with every vertex on a grid point on or inside the circle.
# Sides are added until the polygon is under one database unit short of the
# circle. A ring point past contact_reach then always fails, and one a 5 nm
# grid step inside passes. Sizing is not used because its square or octagon
# corners pass diagonal points up to 41 % or 8 % beyond the reach.

# Grid point on or inside the circle, within window of the angle, that is
# farthest from the centre.
def reach_vertex(radius, angle, window)
  center_x = (radius * Math.cos(angle)).round
  center_y = (radius * Math.sin(angle)).round
  span = (radius * window).ceil + 2
  candidates = []
  (center_x - span..center_x + span).each do |x|
    next if x.abs > radius
    y = Integer.sqrt(radius * radius - x * x)
    candidates << [x, y] << [x, -y]
  end
  (center_y - span..center_y + span).each do |y|
    next if y.abs > radius
    x = Integer.sqrt(radius * radius - y * y)
    candidates << [x, y] << [-x, y]
  end

  best = nil
  best_key = nil
  candidates.each do |x, y|
    off = ((Math.atan2(y, x) - angle + Math::PI) % (2 * Math::PI) - Math::PI).abs
    next if off > window
    key = [x * x + y * y, -off]
    if best_key.nil? || (key <=> best_key) > 0
      best = [x, y]
      best_key = key
    end
  end
  best || raise("guard deck: no grid point near #{angle} rad on a circle of #{radius} database units")
end

# Largest shortfall of the polygon's edges from the circle (database units).
def reach_shortfall(radius, points)
  nearest = points.each_with_index.map do |(x1, y1), index|
    x2, y2 = points[(index + 1) % points.size]
    dx = x2 - x1
    dy = y2 - y1
    t = (-(x1 * dx + y1 * dy).to_f / (dx * dx + dy * dy)).clamp(0.0, 1.0)
    Math.hypot(x1 + t * dx, y1 + t * dy)
  end
  radius - nearest.min
end

# Sides come in multiples of 8, which puts vertices on both axes and both
# diagonals. The polygon then reaches exactly the radius along x and y.
def reach_polygon(radius)
  sides = 8
  sides += 8 while radius * (1 - Math.cos(Math::PI / sides)) >= 1
  while sides <= 4096
    window = Math::PI / sides / 4
    points = (0...sides).map { |step| reach_vertex(radius, 2 * Math::PI * step / sides, window) }
    points = points.chunk_while { |a, b| a == b }.map(&:first)
    points.pop while points.size > 1 && points.last == points.first
    shortfall = reach_shortfall(radius, points)
    if points.size >= 3 && shortfall < 1
      polygon = RBA::Polygon::new(points.map { |x, y| RBA::Point::new(x, y) })
      return [polygon, sides, shortfall]
    end
    sides += 8
  end
  raise "guard deck: no polygon of up to 4096 sides comes within one database unit of #{radius} database units"
end

def guard_unreached(rings, ties, reach_shape)
  far = RBA::Region::new
  rings.data.each do |ring|
    own = RBA::Region::new(ring)
    near = (ties.data & own).minkowski_sum(reach_shape)
    far += own - near
  end
  DRC::DRCLayer::new(self, far)
end

# A reach off the database grid is rounded down, never out.
reach_radius = (contact_reach / dbu + 1e-6).floor
if reach_radius < 1
  raise "guard deck: contact_reach #{contact_reach} um is under one database unit (#{dbu} um)"
end
reach_shape, reach_sides, reach_shortfall_dbu = reach_polygon(reach_radius)
log("GR.4 reach polygon: #{reach_sides} sides, at most %.3f database units inside the circle" % reach_shortfall_dbu)

(guard_unreached(pring, pring_ties, reach_shape) +
 guard_unreached(nring, nring_ties, reach_shape)).output("GR.4",
  "ring Activ farther than #{contact_reach} um from a contact tying it to its rail")

# GR.5
nsd.separation(psd_activ, np_space, euclidian).output("GR.5",
  "n+ and p+ source/drain Activ closer than #{np_space} um")
