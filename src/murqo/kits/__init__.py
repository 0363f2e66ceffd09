"""Process kits that Murqo draws to."""
