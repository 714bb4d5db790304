"""Edge and frequency measurements for the gavel-hold benches."""
