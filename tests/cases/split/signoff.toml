# Test cells of the split gate column, judged with --only drc,abutment,lvs,lef
# under their own name, beside the library's tap cell
include = "signoff/evf16.limits.toml"
name = "evf16-split"

[library]
cells = ["evf16__clkinvsplit_1", "evf16__einvsplit_1", "evf16__stacksplit_1"]
layout = "tests/cases/split/build/gds/{cell}.gds"
schematic = "tests/cases/split/build/schematic/{cell}.spice"
lef = ["tests/cases/split/build/lef/cells/{cell}.lef", "tests/cases/split/build/lef/evf16site.lef"]
tap = "evf16__tap_2"

[[cell]]
name = "evf16__tap_2"
layout = "build/gds/evf16__tap_2.gds"
schematic = "build/schematic/evf16__tap_2.spice"
lef = ["build/lef/cells/evf16__tap_2.lef", "build/lef/evf16site.lef"]
