"""Studies that size the library's parts from sign-off runs."""
