"""uvtrackshrink: a SKY130 standard-cell library generator and retargeter on klayout.db."""
