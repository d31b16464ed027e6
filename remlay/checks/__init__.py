"""Layout checks that read a GDS file."""
