"""Sizing and characterisation tools for the nowcap-ldo regulator."""
