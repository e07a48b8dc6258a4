include = "signoff/nokit.limits.toml"

[[corner]]
name = "tt_025C_0v50"
lib = ["lib/erbank__tt_025C_0v50.lib"]

[library]
cells = ["erbank__lat1_1"]
lef = ["lef/{cell}.lef"]

[spice]
options = "klu gmin=1e-18"
