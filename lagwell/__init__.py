"""Lagwell: measurement and model code for the Laguerre kernel front end."""
