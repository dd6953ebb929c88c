"""hingeramp measurements."""
