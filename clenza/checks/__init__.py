"""Layout checks of clenza that signoff does not make."""
