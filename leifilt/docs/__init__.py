"""The documents and plots: results tables, datasheet, crossings, pictures."""
