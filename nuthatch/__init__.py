"""Measurements and model support for the nuthatch-sdm modulator."""
