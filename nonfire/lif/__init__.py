"""The leaky integrate-and-fire neuron: its benches, hand equations, sizing search and placement."""
