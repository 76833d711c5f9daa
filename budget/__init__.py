"""Link budget of the lane from the model's characterised parameters."""
