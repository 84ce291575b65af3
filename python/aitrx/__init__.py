"""aitrx: link model and measurements for the aitrx inductive-link receiver."""
