"""NAVSET die-temperature sensor."""
