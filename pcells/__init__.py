"""on12 PCells and template drawing on klayout.db."""
