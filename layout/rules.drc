# INPUTS
[["gds", $gds], ["layers", $layers]].each do |key, value|
  raise "no #{key} given (-rd #{key}=...)" if value.to_s.empty?
end
raise "layout #{$gds} is missing" unless File.file?($gds)
raise "layout #{$gds} is empty" if File.size($gds) == 0
raise "layer map #{$layers} is missing" unless File.file?($layers)

# LAYER MAP
# The kit's layer properties pair every name with its GDS layer and datatype.
layer_map = File.read($layers)

def kit_layer(layer_map, name)
  found = layer_map.match(%r{<name>#{Regexp.escape(name)}</name>\s*<source>(\d+)/(\d+)})
  raise "#{name} is not in the layer map #{$layers}" unless found
  input(found[1].to_i, found[2].to_i)
end

# LAYOUT
$top.to_s.empty? ? source($gds) : source($gds, $top)
top_cell = source.cell_obj
raise "cell #{source.cell_name} in #{$gds} holds no shapes" if top_cell.bbox.empty?
dbu = source.layout.dbu

activ = kit_layer(layer_map, "Activ.drawing")
psd = kit_layer(layer_map, "pSD.drawing")
nsd_block = kit_layer(layer_map, "nSD.block")
nwell = kit_layer(layer_map, "NWell.drawing")
pwell_block = kit_layer(layer_map, "PWell.block")
gatpoly = kit_layer(layer_map, "GatPoly.drawing")
contact = kit_layer(layer_map, "Cont.drawing")

# LU.B
# N+ is Activ not under pSD or nSD:block, and PWell is wherever NWell and
# PWell:block are not, as in the kit's derivations. A tie must hold a contact.
nplus = (activ - psd - nsd_block - nwell - pwell_block).merged
ties = (activ & psd - nwell - pwell_block - gatpoly).merged.interacting(contact)

# Offsetting by a polygon inscribed in the circle covers a little less than the
# true disc, so the distance found is never below the exact one.
def disc(radius)
  points = (0...360).map do |step|
    angle = step * Math::PI / 180.0
    RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
  end
  RBA::Polygon.new(points)
end

# Only ties within the radius of the area can cover it. The octagon of sizing
# is widened by a tenth so that it holds the whole disc.
def beyond_reach(ties, area, radius)
  near = ties.interacting(area.sized((1.1 * radius).round + 1))
  area - near.minkowski_sum(disc(radius))
end

lub_rule = (20.0 / dbu).round
lub_reach = (100.0 / dbu).round
nplus = nplus.data
ties = ties.data
lub_areas = nplus.count
far = beyond_reach(ties, nplus, lub_rule)
untied = beyond_reach(ties, far, lub_reach)
lub_far = nplus.interacting(far).count
lub_untied = nplus.interacting(untied).count

# Bisection to one database unit, capped at the reach. Once a radius leaves
# part of an area uncovered, the search goes on in that part alone.
if lub_areas == 0
  lub_worst = 0
elsif lub_untied > 0
  lub_worst = lub_reach
else
  low, high, remaining = far.is_empty? ? [0, lub_rule, nplus] : [lub_rule, lub_reach, far]
  while high - low > 1
    middle = (low + high) / 2
    uncovered = beyond_reach(ties, remaining, middle)
    if uncovered.is_empty?
      high = middle
    else
      low = middle
      remaining = uncovered
    end
  end
  lub_worst = high
end

# WIDE-LINE SPACING
# Each entry: figure family, layer, width and run that must be exceeded, least
# space. A line is wide where an opening by half the width leaves it, as in the
# kit's deck.
wide_rules = [
  ["m1_e", "Metal1", 0.30, 1.0, 0.22],                       # M1.e
  ["m1_f", "Metal1", 10.0, 10.0, 0.60]                       # M1.f
]
(2..5).each do |level|
  wide_rules << ["mn_e", "Metal#{level}", 0.39, 1.0, 0.24]   # Mn.e
  wide_rules << ["mn_f", "Metal#{level}", 10.0, 10.0, 0.60]  # Mn.f
end
wide_rules << ["tm2_br", "TopMetal2", 5.0, 50.0, 5.00]       # TM2.bR

# A two-layer separation between a metal and its own wide part, as the kit's
# deck writes these rules, finds no pair between two wide lines. The
# single-layer space check is used instead, and a pair counts when one of its
# edges runs along the outline of a wide part, facing the other edge, for
# longer than the run.
def projected_run(edge, other)
  length = edge.length.to_f
  return 0.0 if length == 0.0
  along_x = (edge.p2.x - edge.p1.x) / length
  along_y = (edge.p2.y - edge.p1.y) / length
  ends = [other.p1, other.p2].map { |point| (point.x - edge.p1.x) * along_x + (point.y - edge.p1.y) * along_y }
  [[ends.max, length].min - [ends.min, 0.0].max, 0.0].max
end

# Outline edges by grid square, so that each pair is compared with its
# neighbourhood only
class OutlineIndex
  def initialize(edges, pitch)
    @pitch = pitch
    @squares = Hash.new { |hash, key| hash[key] = [] }
    edges.each { |edge| squares(edge.bbox).each { |key| @squares[key] << edge } }
  end

  def squares(box)
    columns = box.left.div(@pitch)..box.right.div(@pitch)
    rows = box.bottom.div(@pitch)..box.top.div(@pitch)
    columns.flat_map { |column| rows.map { |row| [column, row] } }
  end

  def along(edge)
    near = squares(edge.bbox).flat_map { |key| @squares.fetch(key, []) }.uniq
    near.empty? ? [] : (RBA::Edges.new(near) & RBA::Edges.new([edge])).each.to_a
  end
end

def wide_run(pair, outline)
  [[pair.first, pair.second], [pair.second, pair.first]].map do |edge, other|
    outline.along(edge).map { |part| projected_run(part, other) }.max || 0.0
  end.max
end

# Spaces up to four times the rule are collected, so that the least space is
# reported even where it passes. Only metal within that window of a wide part
# can form or shield a pair that counts.
families = {}
wide_rules.each do |family, layer_name, width, run, space|
  metal = kit_layer(layer_map, "#{layer_name}.drawing").merged
  wide = metal.sized(-width / 2.0).sized(width / 2.0)
  outline = OutlineIndex.new((wide.edges & metal.edges).data.each, (20.0 / dbu).round)
  window = (4.0 * space).um
  beside = metal.interacting(wide.sized(window))
  candidates = beside.space(window, euclidian, projection_limits(run, nil)).data
  pairs = candidates.each.select { |pair| wide_run(pair, outline) > (run / dbu).round }
  violations = RBA::EdgePairs.new
  pairs.each { |pair| violations.insert(pair) if pair.distance < (space / dbu).round }
  entry = families[family] ||= { "pairs" => 0, "least" => nil, "violations" => 0 }
  entry["pairs"] += pairs.size
  least = pairs.map(&:distance).min
  entry["least"] = [entry["least"], least].compact.min
  entry["violations"] += violations.polygons.merged.count
end

# FIGURES
# Every figure is printed at the end, so a failure on the way prints none.
figures = [
  ["lub_areas", lub_areas.to_s],
  ["lub_far_areas", lub_far.to_s],
  ["lub_untied_areas", lub_untied.to_s],
  ["lub_worst_um", format("%.3f", lub_worst * dbu)]
]
families.each do |family, entry|
  figures << ["#{family}_pairs", entry["pairs"].to_s]
  figures << ["#{family}_space_um", format("%.3f", entry["least"] * dbu)] if entry["least"]
  figures << ["#{family}_violations", entry["violations"].to_s]
end
figures << ["wide_space_violations", families.values.sum { |entry| entry["violations"] }.to_s]
figures.each { |name, value| puts "figure #{name} = #{value}" }
