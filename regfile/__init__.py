"""Register file measurements."""
