"""Checks that signoff does not make: the ones the project writes and tests itself."""
