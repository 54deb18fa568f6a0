# ------------------------------------------------------------------
# no_group.toml : layout check table that names no group
# ------------------------------------------------------------------

[ec_preamp]
pairs = []
