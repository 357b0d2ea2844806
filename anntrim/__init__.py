"""Anntrim production test and design scripts."""
