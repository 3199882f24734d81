"""Table-based model of the LNA: operating point, band figures and named noise terms."""
