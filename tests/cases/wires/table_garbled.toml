# Case: a wire table whose file is not TOML
corner = "tt_025C_1v80
