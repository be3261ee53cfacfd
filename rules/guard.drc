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
# The ties are sized in mode 1 (octagon) rather than KLayout's default mode 2,
# whose square corners measure the larger of the x and y offsets and pass a
# diagonal point up to 41 % beyond contact_reach. The octagon reaches exactly
# contact_reach along x and y and its chamfers touch the circle of that
# radius, so a diagonal point passes at most 8 % beyond it.
def guard_unreached(rings, ties, reach)
  reach_dbu = (reach / dbu).round
  far = RBA::Region::new
  rings.data.each do |ring|
    own = RBA::Region::new(ring)
    near = (ties.data & own).sized(reach_dbu, reach_dbu, 1)
    far += own - near
  end
  DRC::DRCLayer::new(self, far)
end

(guard_unreached(pring, pring_ties, contact_reach) +
 guard_unreached(nring, nring_ties, contact_reach)).output("GR.4",
  "ring Activ farther than #{contact_reach} um from a contact tying it to its rail")

# GR.5
nsd.separation(psd_activ, np_space, euclidian).output("GR.5",
  "n+ and p+ source/drain Activ closer than #{np_space} um")
