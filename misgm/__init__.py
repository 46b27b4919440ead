"""misgm: gm/ID and design-equation sizing for low-power RF front ends on SKY130."""
