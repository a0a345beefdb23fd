"""The project's own checks, for what sign-off does not judge."""
