"""Clenza: sizing, netlists and layout of a SKY130 wake-up receiver front end."""
