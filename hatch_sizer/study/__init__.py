"""Studies that inform the sizing loop before it is built."""
