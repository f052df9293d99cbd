# The kit's rule TM2.bR (TopMetal2 beside a line wider than 5 um, over a parallel run of more than 50 um),
# checked with no shielding. The kit's deck checks TopMetal2 against its own wide part with KLayout's
# default shielding, and on a drawing with 6.27 um stripes 2.2 um apart it reported none of the 14 gaps;
# the sign-off's drc runs that deck. This stands in until it does (signoff/pending, tm2_wide_space).
# Widths, space and run are read from the kit's rule values. Any marker, or a file that can't be read, fails.
#   klayout -b -r layout/tm2_wide_space.drc -rd input=build/layout/power_core.gds
require "json"

raise "no input: give -rd input=GDS" if $input.to_s.empty?
raise "#{$input}: no such file" unless File.file?($input)
values = File.join(ENV.fetch("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                   "rule_decks", "sg13g2_tech_default.json")
rules = JSON.parse(File.read(values))["drc_rules"]
space, wide, run = %w[TM2_bR TM2_bR_w TM2_bR_cr].map { |key| Float(rules.fetch(key)) }

source($input)
deep
topmetal2 = input(134, 0).not(input(27, 0))            # the kit leaves inductors (27/0) out of the rule
wide_part = topmetal2.sized(-wide / 2).sized(wide / 2)
markers = topmetal2.sep(wide_part, space, projection_limits(run + 0.001, nil), transparent)

found = markers.data.each.to_a.size                    # a gap between two wide lines is found from both sides
puts "#{$input}: TM2.bR (#{space} um beside a line wider than #{wide} um over more than #{run} um): #{found} edge pairs"
markers.data.each.first(10).each { |pair| puts "  #{pair}" }
raise "TM2.bR: #{found} edge pairs" if found > 0
