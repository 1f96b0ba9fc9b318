# tile plan case: not TOML
name = 
