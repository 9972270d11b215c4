"""Bench support for the Baftune PLL: running decks and measuring their waveforms."""
