# ------------------------------------------------------------------
# unknown_key.toml : layout check table with a misspelt key
# ------------------------------------------------------------------

[ec_preamp]
pair = ["pair"]
nmos = ["switch"]
