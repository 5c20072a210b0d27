"""Design scripts and measurements of the acabridge converter."""
