"""Layout engine: tech values (tech), geometry store (geom), primitives and PCells (primitives,
pcells), device placement from a stick description (place), the maze router (route) and the
assembly of a cell (build)."""
