# Drawn test cells, judged with --only drc,abutment,lvs,lef under their own
# name, beside the library's tap cell
include = "signoff/evf16.limits.toml"
name = "evf16-cases"

[library]
cells = ["evf16__bufstep_1", "evf16__clkinvsplit_1", "evf16__einvsplit_1", "evf16__einvsplit_4",
         "evf16__clkmux_1", "evf16__invchain_1", "evf16__lonepair_1", "evf16__mux2isplit_1",
         "evf16__nor2wide_1", "evf16__stackgap_1", "evf16__stacksplit_1", "evf16__stepcross_1"]
layout = "tests/cases/drawn/build/gds/{cell}.gds"
schematic = "tests/cases/drawn/build/schematic/{cell}.spice"
lef = ["tests/cases/drawn/build/lef/cells/{cell}.lef", "tests/cases/drawn/build/lef/evf16site.lef"]
tap = "evf16__tap_2"

[[cell]]
name = "evf16__tap_2"
layout = "build/gds/evf16__tap_2.gds"
schematic = "build/schematic/evf16__tap_2.spice"
lef = ["build/lef/cells/evf16__tap_2.lef", "build/lef/evf16site.lef"]
