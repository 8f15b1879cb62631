{%- set topo = "a" -%}
{%- include "cells/opamp.spice.j2" -%}
