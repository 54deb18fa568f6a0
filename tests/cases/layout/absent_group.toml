# ------------------------------------------------------------------
# absent_group.toml : layout check naming a group not in sizes.toml
# ------------------------------------------------------------------

[ec_preamp]
pairs = ["pair"]
nmos  = ["keeper"]
